# Comparator offset at the slow corner

## 1 Failure

The first resizing for design review finding 16 kept the pair's 2 um channel and followed the review's sizes: six 10 / 2 um units a side (120 um2), latch NMOS of four 8 / 0.5 um units a side and latch PMOS of two 4 / 0.5 um units a side, with transmission gates of 16 / 0.5 um (NMOS) and 24 / 0.13 um (PMOS). At the slow corner and 0.40 V it decided in 7.76 ns against the 8 ns limit, and the offset sigma at the slow corner and 0.72 V was still 0.96 mV.

Both figures come from plain ngspice decks outside the project benches. The decision time used the body of benches/decision.sp. The sigma was computed from trip-point sensitivities, because 24 samples scatter by about 15%. Each trip point was found by halving plus and minus 4 mV 13 times with one strobe a transient, as in benches/decision.sp, with one kit mismatch parameter (delvto, factuo, w or l) of one device set to a fixed step. The kit's model was copied with its agauss draws replaced by instance parameters for this. The sensitivity times the kit's sigma of each parameter, summed in quadrature over every device, gave 0.95 mV for the old cell at typ and 0.55 V. Its own 24 fixed seeds give 0.76 mV there, and the same bisection with those seeds gave 0.77 mV, so the method agrees with the comp bench and the fixed seeds read low.

## 2 Cause

The breakdown of the old cell at the slow corner and 0.72 V is given below, in mV of input-referred sigma for each device group over both sides.

| Group | Slow, 0.56 V | Slow, 0.72 V |
|---|---|---|
| Input pair M12, M13 | 0.69 | 0.73 |
| Latch NMOS M14, M15 | 0.71 | 1.15 |
| Transmission gates M1, M3 | 0.32 | 0.91 |
| Transmission gates M2, M4 | 0.03 | 0.65 |
| Latch PMOS M16, M17 | 0.09 | 0.11 |
| Precharge M18 to M21, inverters M22 to M25 | 0.11 | 0.17 |
| Total | 1.05 | 1.77 |

Two terms grow at high common mode. The pair runs in strong inversion there, limited by the tail, so its gain ahead of the latch falls and the latch NMOS refer more offset. The transmission gates carry the gate dip at the strobe, and at 0.72 V with a 1.08 V supply the NMOS gate has 0.36 V of drive, so its resistance mismatch turns that current into offset. The PMOS gate at 0.13 um added a term from the kit's 2 nm length variation, which is 1.5% of its channel.

The 2 um pair needed the most charge per unit of gain, so with the larger latch it was both slow at 0.40 V and short of gain at 0.72 V.

## 3 Fix

The pair is built from eight 20 / 1 um units a side (160 um2). In the same sensitivity runs a 1 um channel of 120 um2 decided at slow and 0.40 V in 6.4 ns against 7.8 ns for 2 um, and took the latch NMOS term at 0.72 V from 0.59 to 0.47 mV. Eight units instead of six took the pair term at 0.72 V from 0.51 to 0.44 mV. A 0.5 um channel lowered the latch term further but needed 7.6 ns at 0.40 V.

The transmission gates are 24 / 0.5 um (NMOS) and 48 / 0.3 um (PMOS). With the PMOS at 48 um the two gates gave 0.32 mV at slow and 0.72 V with a 0.13 um channel, 0.22 mV with 0.2 um, 0.19 mV with 0.3 um and 0.18 mV with 0.5 um. The 0.3 um channel was kept because the input capacitance grows with the gate area.

The measured figures of the resulting cell are in the note "ltia_comp StrongARM Comparator", section 5.

# Rebound at the Fast Corner after the Cf Cut

## 1 Failure

With Cf cut to 55 fF (6u x 6u) for the range work, the eye bench at the fast corner (1 mA PRBS7, schematic) gave 100: 96 extra crossings and 32 unmatched edges. The same design gave 16.0% at typ and 29.1% at slow.

## 2 Cause

After a strong packet the output undershoots to about -330 mV and then rings back above zero. The ring is near 360 MHz, the crossover of the TIA loop at fast, with a damping ratio near 0.5, so the first rebound is about 0.13 of the undershoot. On a copy of the eye deck at fast the largest rebound over the packet was 49 mV against the +25 mV threshold. The TIA margin at fast was 56.0 degrees, enough for the row but not for this ring.

## 3 Attempts

Each line below is the largest rebound over the 1 mA PRBS7 packet at fast, from a copy of the eye deck with scratch netlists. Extra crossings appear once it passes 25 mV.

| Change from the 55 fF design | Largest rebound (mV) |
|---|---|
| none | 49.2 |
| Cf 6.5u x 6.5u | 41.9 |
| M7 and M9 at 0.7 um | 31.9 |
| Cf 7u and M7, M9 at 0.7 um | 19.0 |
| Cf 7.5u and M7, M9 at 0.7 um | 13.2 |
| Cf 8u x 8u | 24.7 |

On the shortened packet (seven ones, seven zeros, then 1010011000111) wider Rl clamps (40u to 80u) cut the undershoot from -334 to -196 mV but left the rebound near 28 mV, and raised the 1 mA figure at typ to 21 to 23%. Wider Rf clamps (150u and 180u) held the rebound to 17 to 20 mV but raised the 100 uA figure at typ to 28 to 35%, because their capacitance sits across Rf. K of 6 left the rebound unchanged.

## 4 Fix

Cf is 7.5u x 7.5u (86 fF) and M7 and M9 use 0.7 um channels at the same widths. The slower Class AB path lowers the undershoot that feeds the ring, and the TIA margin at fast rises to 59.5 degrees (loop bench, fast, schematic). The eye bench at fast then gave 14.41% with no extra crossing. The cost is at slow, where the least I_D4 in the headroom bench's burst falls from 4.5 uA to 2.7 uA and the eye bench gives 35.3% instead of 29.1%.

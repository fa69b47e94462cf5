# ltia_core and ltia_cmfb

## 1 Design

ltia_core is the amplifier of LTIA, a fully differential two-stage Cherry-Hooper TIA with rppd feedback resistors Rf and load resistors Rl, anti-parallel diode-connected NMOS clamps across every Rf and Rl, and the Class AB transconductor of "CMOS Limiting Optical Preamplifiers Using Dynamic Biasing for Wide Dynamic Range" (section 3.2). ltia_cmfb senses the common mode of the M4 gates (xp, xn) and drives the M5 gates through vb5, which pins I_D4 to the vcmref replica. Both cells use sg13_lv devices at 1.2 V with rppd, rhigh and cap_cmim passives only. Rf, Rl, Rs and the smaller sense resistors are rppd. The four 200 kOhm trim sense resistors are rhigh, a sixth of the rppd length, because they need to match only each other.

Per half circuit, the input device M1 sits on its own tail half M3 of eight tail units, and the two M1 sources are joined by the degeneration resistor Rs, which sets the loop gain T near 10 without costing tail headroom. A tail unit is 40 um wide (four 10 um fingers) at 70 uA, so M3 runs at a low saturation voltage. M2 is the PMOS load of the first stage. M4 is the second-stage NMOS with Rl from its drain to its gate, and M5 is the PMOS source that the CMFB controls. Each Rf runs from an output to the opposite input, because the two stages together do not invert. M6 copies M4 at R = 1/9 into the diode M7, and M9 copies M7 at K = 7 into the opposite output. Both ratios are unit counts: M6 is one unit among nine M4 units, and M9 seven units of M7's unit. In quiescence I_D4 = I_D5/(1 - RK), and under a strong pulse the starving side of the second stage gets current from the side that has too much.

The stage-1 current is 0.56 mA a side rather than the 0.70 mA of the architecture's design point, so N is 2.48. The pair still steers up to 0.56 mA, the lower current leaves 23 mV more on the tail, and the macro draws 0.6 mA less. The loop rows at 0.5 mA are met at every corner (section 6).

The first stage sets its own common mode. M2 is driven from vb2, the gate of the diode Mla, which carries the current of a quarter-scale replica of one stage-1 half (Mr1 on two tail units Mrt). M2 is four times Mla, so the replica covers all of I_D1 and the stage-1 current into x does not change with the input common mode. Mr1 has the density of M1 and its gate sits on the real input common mode (icm, sensed by Rip and Rin with the bypass capacitors Cip and Cin). The replica tail therefore sees the drain voltage of M3, and M2 follows every change of the tail current, including the triode region that the tail enters when the common mode falls. A trim pair (Ma, Mb on one tail unit) compares the output common mode with the x common mode through 200 kOhm rhigh sense resistors, which need to match each other but not Rf. Ma adds its current to the Mla diode and Mlc, a copy of the Mlb diode, takes the Mb current out of it, so the trim adds nothing when balanced and can turn M2 off when the output common mode collapses. Cto and Ctx were meant to keep this trim below a few megahertz, where it removes the DC error of the replica, but it crosses over at 6.7 to 10.5 MHz (section 6). The drains of Ma and Mlc sit on vb2_trim, a port of their own beside vb2, so that the loop bench can open the trim loop. The top level joins the two. Section 9 gives the failures that led to this structure.

The Rf clamps (110u/0.25u) conduct before the Rl clamps (22.5u/0.25u), so the TIA loop stays closed while the output is limited and the inputs move little. A 0.25 um clamp has the knee of a 0.5 um clamp of the same width and less than half its gate capacitance when conducting. Cf across each Rf and Cl across each Rl set the damping of the recovery from limiting (section 7). Cl reaches x through a 1.2 kOhm nulling resistor Rz, whose zero near the crossover holds the TIA margin at 0.5 mA when cold at 1.32 V ("TIA Margin at 0.5 mA, Cold at the High Supply"). M7 and M9 use 0.75 um channels, which slows the Class AB path just enough to keep the rebound after a strong packet under the threshold at the fast corner. The block is drawn (see "ltia_core Layout"), so its schematic carries no estimated wire loads, which LVS refuses as ideal elements. The figures of sections 4 to 8 were taken with R = 1/10 (M4 of 20 fingers of 3u, M6 of 2, M7 and M9 at 0.7 um) and with the earlier wire loads of 30 fF on the inputs, 20 fF on x and 30 fF on the outputs, and the macro's rows now run on the extracted core. Junction areas are left to the kit, which computes them from w and ng.

## 2 Ports

The port order of each subcircuit is given below. The bias cell supplies vbn (the gate of a diode-connected 40 um tail unit carrying 70 uA) and vcmref (a 3u/0.5u diode at 70 uA, 1/20 of M4).

| Cell | Port | Dir | Description |
|---|---|---|---|
| ltia_core | vdd, vss | supply | 1.08 to 1.32 V |
| ltia_core | inp, inn | in | photodiode terminals and DAC outputs |
| ltia_core | outp, outn | out | differential output, 100 fF each |
| ltia_core | xp, xn | out | M4 gates, sensed by ltia_cmfb |
| ltia_core | vbn | in | tail unit gate (19 unit gates in the core and 2 in ltia_cmfb) |
| ltia_core | vb5 | in | M5 gates, from ltia_cmfb |
| ltia_core | fbp, fbn | in | input ends of Rf, Cf and the Rf clamps, joined to inp and inn at the top level |
| ltia_core | vb2_trim | out | drains of Ma and Mlc, joined to vb2 at the top level |
| ltia_core | vb2 | in | M2 gates, the Mla diode and the Mr1 drain |
| ltia_cmfb | vdd, vss | supply | |
| ltia_cmfb | xp, xn | in | sensed through 20 kOhm each |
| ltia_cmfb | vcmref | in | reference for the x common mode |
| ltia_cmfb | vbn | in | two tail units |
| ltia_cmfb | vb5 | out | M5 gate drive |

## 3 Devices

The sizes and the reason for each are listed below, per side where a device has a p and an n copy. Channels are 0.5 um except where a length is given. The units shared with ltia_bias are listed in "Core unit devices shared by ltia_core and the replicas in ltia_bias".

| Device | Size | Reason |
|---|---|---|
| M1 | 160u, ng=16 | less input and x capacitance than 240u, T still near 10.5 with Rs |
| M3 | 8 tail units (320u, ng=32) | 0.56 mA, saturation margin of 29 mV or more |
| Rs | rppd 2u x 0.55u, 106 Ohm | T of 8.6 to 12.2 over the corners with the smaller M1 |
| M2 | 80u, ng=16 | 4 x Mla, so the replica covers all of I_D1 |
| Mr1, Mrt | 40u ng=4, 2 tail units (80u, ng=8) | quarter-scale replica of a stage-1 half |
| Mla | 20u, ng=4 | diode for vb2, 4 of the 16 M2 fingers |
| Rip, Rin | rppd 10 kOhm each | input common-mode sense, 20 kOhm across the inputs |
| Cip, Cin | cap_cmim 8u x 8u, 97 fF | with the 10 kOhm sense, the replica follows the input common mode to about 90 MHz |
| Ma, Mb, Mat | 10u, one tail unit (40u, ng=4) | trim pair, 35 uA a side |
| Mlb, Mlc | 5u | Mlc takes the Mb current out of Mla |
| Rop, Ron, Rxp, Rxn | rhigh 0.5u x 61.5u, 200 kOhm each | output and x common-mode sense for the trim pair, a sixth of the rppd length |
| Cto, Ctx | cap_cmim 25u x 25u, 0.94 pF | sense pole near 1.7 MHz with the 200 kOhm pair |
| M4 | 63u, ng=18 (9 units of 2 x 3.5u) | 1.50 mA at the density of the 3u vcmref replica |
| M5 | 60u, ng=12 | 6 x the CMFB load at the same density |
| Rf, Rl | rppd 1u x 10.4u, 2.76 kOhm | equal units, 2 Rf T/(1+T) near 5 kOhm |
| Cf | cap_cmim 6.5u x 6.5u, 65 fF | loop zero at 0 mA |
| Cl | cap_cmim 8u x 8u, 100 fF | Miller capacitance of M4, damps the ring after a clamped run |
| Rz | rppd 1u x 4.4u, 1.2 kOhm | in series with Cl, nulling zero near the crossover |
| Rf clamps (2 per side) | 110u, 0.25u, ng=22 | limit the output with the loop closed, hold the return ratio at 0.5 mA when cold at 1.32 V ("TIA Margin at 0.5 mA, Cold at the High Supply") |
| Rl clamps (2 per side) | 22.5u, 0.25u, ng=5 | faster fall after a 1 mA run |
| M6 | 7u, ng=2 (one M4 unit) | R = 1/9 |
| M7 | 20u, 0.75u, ng=4 (4 units of 5u) | slower Class AB path, rebound at fast under the threshold |
| M9 | 140u, 0.75u, ng=28 (28 units of 5u) | K = 7 |
| Rsp, Rsn (ltia_cmfb) | rppd 20 kOhm | x common-mode sense |
| Cbp, Cbn (ltia_cmfb) | cap_cmim 4u x 4u, 25 fF | cancel the sense pole |
| Mc, Md (ltia_cmfb) | 20u, ng=2 | pair at 60 uA a side |
| Mt (ltia_cmfb) | 2 tail units (80u, ng=8) | 123 uA |
| Me, Mf (ltia_cmfb) | 10u, ng=2 | M5 density, no systematic offset |
| Cc (ltia_cmfb) | cap_cmim 100u x 100u, 15 pF | CMFB crossover near 7 MHz, little wind-up during a clamped run |

With Rf clamps of 120u and Rl clamps of 25u, the capacitance across each Rf was 185 fF at the operating point, of which 99 fF was the clamp pair and 86 fF was Cf, and across each Rl it was 174 fF, of which 22 fF was the clamp pair. The present clamps were not measured this way. Scaled by width, they put about 16 fF more across each Rf and 2 fF less across each Rl. The bias cell's tail-unit diode MN5 is 40u (ng=4) and its M1 replica MN13 is 20u (ng=2), one eighth of M1, so the replica has the density of M1.

## 4 Operating Point

The operating point of the macro's schematic with the real bias cell at DAC code 32 is given below (plain ngspice operating point). R, K and the currents are those of the p half, and T is the DC return ratio of the loop bench. A margin is V_DS less the PSP saturation voltage of the device.

| Quantity | typ | slow | fast |
|---|---|---|---|
| I_D2 (mA) | 0.562 | 0.569 | 0.552 |
| I_D4 (mA) | 1.394 | 1.392 | 1.342 |
| I_D5 (mA) | 0.442 | 0.532 | 0.345 |
| I_D6 = I_D7 (mA) | 0.137 | 0.127 | 0.141 |
| I_D9 (mA) | 0.958 | 0.870 | 1.000 |
| N = I_D4/I_D2 | 2.48 | 2.45 | 2.43 |
| R | 0.0986 | 0.0914 | 0.1052 |
| K | 6.976 | 6.832 | 7.081 |
| RK | 0.688 | 0.625 | 0.745 |
| T, DC return ratio at the inputs | 10.54 | 12.25 | 8.65 |
| margin of M3 (V) | +0.037 | +0.046 | +0.029 |
| margin of M4 (V) | +0.303 | +0.392 | +0.206 |
| margin of M5 (V) | +0.386 | +0.207 | +0.571 |
| margin of M9 (V) | +0.359 | +0.212 | +0.511 |
| output common mode less vcmref (mV) | -0.3 | +6.4 | -6.3 |
| macro supply current (mA) | 4.71 | 4.71 | 4.57 |

The tail units are four times wider than in the recovery work, which raised the M3 margin from +16, +24 and +9 mV to the figures above although M1 is smaller. The vbn replica (MN13 on MN5) gives the tail unit in the bias cell the V_DS of the core tail, so the tail current holds even near the edge of saturation. Six mismatch samples at typ (scratch copy of the tz deck with the kit's mismatch libraries, seeds 11 to 16, schematic) gave an M3 margin of 31 to 41 mV, a transimpedance of 4.98 to 5.06 kOhm, an output common mode within -1.7 and +4.1 mV of vcmref and an untrimmed output offset within -1.8 and +1.4 mV. Four crossed corners were run on the operating point and the loop bench only (scratch headers of the kit's libraries, schematic), with the results below.

| Crossed corner | margin of M3 (mV) | output CM less vcmref (mV) | rk_0, rk_500u | TIA margin at 0 mA (deg) |
|---|---|---|---|---|
| ss, wcs, 1.08 V, 85 C | +46 | +5.5 | 0.637, 0.617 | 60.7 |
| ff, typ, 1.08 V, -20 C | +30 | -0.1 | 0.687, 0.741 | 60.4 |
| sf, wcs, 1.08 V, 85 C | +38 | +2.0 | 0.670, 0.645 | 60.6 |
| fs, bcs, 1.32 V, -20 C | +38 | -2.1 | 0.709, 0.814 | 59.1 |


## 5 Measured Figures

Every figure below is from the schematic of the macro (spice/ltia.sp with the real ltia_bias and ltia_comp), run by signoff sim with the project's benches at the three corners of the specification. The photodiode is 0.5 pF and 20 Ohm on each input with a 10 MOhm shunt, and each output carries 100 fF.

| Figure | Bench | typ | slow | fast | Limit |
|---|---|---|---|---|---|
| transimpedance at +-10 uA (kOhm) | tz | 4.99 | 5.52 | 4.41 | 4.0 to 6.0 |
| bandwidth (MHz) | ac | 388 | 333 | 446 | at least 180 |
| peaking of the transimpedance (dB) | ac | 0.0 | 0.0 | 0.0 | |
| input noise, 100 kHz to 250 MHz (nA rms) | noise | 51.0 | 45.1 | 58.0 | at most 250 |
| pulse-width distortion, 1 mA PRBS7 (% UI) | eye | 17.62 | 35.32 | 14.41 | at most 20 |
| bit errors and extra crossings, 1 mA | eye | 0 and 0 | 0 and 0 | 0 and 0 | 0 |
| pulse-width distortion, 1.5 mA PRBS7 (% UI) | overload | 18.29 | 37.93 | 14.96 | at most 20 (stretch) |
| start-up settling after 90% supply, worst ramp (us) | startup | 0.77 | 0.73 | 0.95 | at most 5 |
| final output common mode less vcmref (mV) | startup | 0.26 | 6.41 | 6.26 | within 40 |
| margins of M4, M5 and M9 up to 1.5 mA DC (mV) | headroom | -141, +20, -121 | -122, -268, -249 | -153, +313, +109 | |
| least I_D4 in the 1 mA burst (uA) | headroom | 39.4 | 2.72 | 95.4 | |
| quiescent power of the macro (mW) | power | 5.65 | | | 7.5 at typ |
| wrong bits of the channel | channel | 0 | 0 | 0 | 0 |

The 1 mA packet of the channel bench, after the trim search, gives 17.67% at typ, 34.98% at slow and 14.43% at fast, with no extra crossing at any corner. The 10 uA packets give 2.9% or less at every corner. The 1.5 mA packet of the overload bench at fast gives 14.96% with no extra crossing, where the design of the recovery work gave 100 (79 extra crossings).

The trim bench at typ with two mismatch samples (signoff sim with --samples 2, final design) left trimmed offsets of 1.19 and 0.49 mV against the 4 mV limit, and the untrimmed offsets of the two samples were -0.16 and +0.46 mV. The nominal run left 0.52 mV after the search, with a DAC step of 1.01 mV and a range of 31.8 mV.

## 6 Loops

The TIA loop is cut at both inputs in differential mode, the CMFB loop at vb5 and the trim loop between vb2_trim and vb2, by the loop bench. A margin is 180 degrees less the distance of the phase at unity return ratio from 180 degrees. Where the return ratio never reaches 1 the margin is unbounded, and the peak return ratio is given.

| Loop | typ 0 mA | slow 0 mA | fast 0 mA | typ 0.5 mA | slow 0.5 mA | fast 0.5 mA |
|---|---|---|---|---|---|---|
| TIA, DC return ratio | 10.54 | 12.25 | 8.65 | 1.59 | 0.40 | 1.63 |
| TIA, crossover (MHz) | 416 | 437 | 378 | 360 | none | 379 |
| TIA, margin (deg) | 59.7 | 60.4 | 59.5 | 97.7 | unbounded (peak 0.44) | 85.2 |
| CMFB, DC return ratio | 12.04 | 9.71 | 13.72 | 8.11 | 0.35 | 10.90 |
| CMFB, crossover (MHz) | 6.8 | 6.4 | 6.9 | 4.5 | none | 5.4 |
| CMFB, margin (deg) | 84.4 | 86.3 | 82.5 | 91.6 | unbounded (peak 0.35) | 86.4 |
| RK, larger half | 0.688 | 0.625 | 0.745 | 0.739 | 0.583 | 0.848 |

The table is from the loop bench on the schematic. At slow with 0.5 mA DC both rows pass only because the loops have no gain left (DC return ratios of 0.44 and 0.35), so they say nothing about stability there. The rows at 0 mA are the ones the design must earn at slow. The loop bench prints the DC return ratio, the peak and the crossover (or none) beside every margin.

During the trim search the TIA runs at 0 mA with comp_en high, so the loop bench also measures the TIA loop with the comparator in reset (comp_clk low), and pm_tia_0_deg is the worse of the two states. The figures below are from `signoff sim signoff/ltia.toml loop --corner CORNER` at commit 29d72d1, on the extracted core with the schematics of the other blocks.

| State at 0 mA | typ | slow | fast |
|---|---|---|---|
| comp_en low, DC return ratio | 10.66 | 12.36 | 8.761 |
| comp_en low, crossover (MHz), margin (deg) | 403, 56.92 | 424, 58.11 | 364, 56.32 |
| comp_en high, comp_clk low, crossover (MHz), margin (deg) | 377, 59.49 | 405, 60.36 | 336, 58.85 |
| TIA at 0.5 mA, DC return ratio, margin (deg) | 1.647, 92.52 | 0.4438, unbounded (peak 0.48) | 1.766, 74.67 |
| CMFB at 0 mA, crossover (MHz), margin (deg) | 6.7, 82.17 | 6.3, 84.63 | 6.7, 79.66 |
| CMFB at 0.5 mA, DC return ratio, margin (deg) | 7.14, 92.87 | 0.3128, unbounded (peak 0.31) | 9.384, 86.61 |

The trim loop is measured at 0 and 0.5 mA by the same bench, with the runs and the reasoning for its sign in "Stage-1 Trim Loop". Its figures are given below, from `signoff sim signoff/ltia.toml loop --corner CORNER` at commit 794ef98 on the extracted core. In those runs the TIA and CMFB margins moved by at most 0.02 degrees from the table above.

| Trim loop | typ | slow | fast |
|---|---|---|---|
| 0 mA, DC return ratio | 5.494 | 6.874 | 4.302 |
| 0 mA, crossover (MHz), margin (deg) | 8.14, 95.40 | 6.69, 93.99 | 10.45, 95.75 |
| 0.5 mA, DC return ratio, margin (deg) | 0.9052, unbounded (peak 0.91) | 0.587, unbounded (peak 0.59) | 0.8597, unbounded (peak 0.86) |

The trim loop crosses over at or above the CMFB crossover, not below it as intended. Both loops keep at least 79 degrees with the other closed, but they are not separated in frequency.

Before the series resistors of ltia_comp the reset state gave 50.5 degrees at typ and 48.1 degrees at fast (note "Comparator Load on the TIA Loop"). The evaluating comparator (comp_clk high) is not measured, for the reason given in that note. The closed-loop common-mode transimpedance from both inputs to the output common mode (a plain ngspice AC deck of the macro) was 45 Ohm at DC with a peak of 1.20 kOhm near 65 MHz at typ for the design before the range work, against 0.34 kOhm and 5.9 kOhm near 26 MHz for the first cut. It was not run again after the range work.

## 7 Recovery from Limiting

### 7.1 Cause

The +25 mV threshold of the next stage sits 25 mV above the zero level, about 3% of the limited swing, so every rebound after a run of ones must stay below 3% of the swing. The first cut failed this in three ways.

1. **Ring after every falling edge.** With the Rl clamps conducting first, the second stage loses its gain while the photocurrent flows, and the inputs wind up by about 0.2 V a side until the Rf clamps take the current. When the photocurrent stops, the Rf clamps keep pushing the wound-up charge into the inputs, the inputs overshoot, and the output undershoots to -142 mV and rings back to +40 mV, so every falling edge crossed the threshold three times.
2. **Slow fall.** The fall waits for the inputs to unwind (about 0.5 ns) and then for the loop to pull the output from 0.8 V down to 25 mV. The rise crosses 25 mV only 0.3 ns after the photocurrent edge, so the runs of ones were about 1 ns too long, which alone is 25% of a unit interval.
3. **Common-mode collapse.** During a clamped run the tail on the low side enters triode, the stage-1 current into x changes and the CMFB winds up. The replica covered only 86% of I_D1, and the trim pair kept a fixed current in Mla, so the positive common-mode loop through the tail (section 9, item 1) was left with gain in the 20 to 40 MHz range, and the common-mode transimpedance peaked at 5.9 kOhm near 26 MHz. In the 1 mA packet the output common mode swung between 0.26 and 0.70 V (section 7.3). On the shortened deck of section 8 it fell by 0.3 V after the seven ones and had not recovered 28 ns later, and the next single one fell 1 ns later than the others.

### 7.2 Fix

The changes that fixed the recovery are listed below.

1. The replica now covers all of I_D1 (M2 = 4 x Mla), and Mlc takes the Mb current out of Mla, so the trim pair adds no fixed current and turns M2 off when the output common mode collapses.
2. The input common-mode sense is 10 kOhm instead of 50 kOhm, so the replica follows the input common mode well above the CMFB crossover. Cc is 15 pF, which moves the CMFB crossover from 15 MHz to 7 MHz and reduces its wind-up during a clamped run.
3. The Rf clamps are three times wider at half the length, and the Rl clamps are narrower (25u against 40u) at half the length. The Rf clamps now limit the output, so the inputs wind up by 0.09 V a side instead of 0.2 V, and the feed-forward kick through the conducting clamps is smaller.
4. Rs is 150 Ohm and the tail has eight units, which raises T to 10 and speeds the loop without more current.
5. Cf is 123 fF and Cl 183 fF, which damp the ring that the faster fall leaves.

### 7.3 Figures Before and After

The recovery after the seven ones of the 1 mA packet is compared below for the first cut and for the design at the end of the recovery work (before the range work of section 7.4). The first two rows are the eye bench's figures, and the others are read from the eye bench's waveform at the edge after the seven ones (the largest rebound over the whole packet in the fifth row). All are from the schematic.

| Figure | first cut, typ | recovery, typ | recovery, slow | recovery, fast |
|---|---|---|---|---|
| pulse-width distortion (% UI) | 100 | 18.36 | 37.45 | 15.22 |
| run widths alone (% UI), extra crossings | 32.05, 93 | 18.36, 0 | 37.45, 0 | 15.22, 0 |
| output during the run (mV) | 707 | 726 | 780 | 567 |
| fall to +25 mV after the photocurrent edge (ns) | 1.32 | 1.09 | 1.74 | 1.00 |
| undershoot (mV) | -142 | -179 | -22 | -289 |
| largest rebound after a fall (mV) | 40.1 | 8.6 | 15.6 | 22.4 |

A copy of the eye deck that also saves the M4 currents and the output common mode (20 ps largest step) gives the figures below for the same packet.

| Figure | first cut, typ | first cut, slow | recovery, typ | recovery, slow | recovery, fast |
|---|---|---|---|---|---|
| output common mode during the packet (V) | 0.26 to 0.70 | 0.54 to 0.80 | 0.49 to 0.57 | 0.53 to 0.71 | 0.41 to 0.54 |
| least I_D4 during the packet (mA) | 0.004 | 0.065 | 0.063 | 0.008 | 0.118 |

The other rows against the first cut at typ are listed below (first cut, then the end of the recovery work). Transimpedance is 4.87 and 4.97 kOhm, bandwidth 519 and 323 MHz, input noise 68.3 and 54.3 nA rms, the TIA margin at 0 mA 61.2 and 59.5 degrees, the CMFB margin at 0 mA 60.8 and 85.9 degrees, and the quiescent power 6.39 and 5.67 mW. The first cut at slow and fast gave eye figures of 100 (run widths 39.69% and 28.23%, with 39 and 79 extra crossings).

### 7.4 Distortion over the Burst Range

At 50 to 200 uA the output stays near or below the clamp knee, so each fall is the linear step response of the closed loop and must settle to 5% of the swing before it crosses +25 mV. The range work made that response faster. M1 is 160u instead of 240u, Cf 86 fF instead of 123 fF and Cl 152 fF instead of 183 fF, Rs is 106 Ohm so that T stays near 10.5, and M7 and M9 use 0.7 um channels so that the faster loop leaves no rebound at fast. The bandwidth at typ rose from 323 MHz to 388 MHz, and the TIA margin at 0 mA is 59.5 to 60.4 degrees. "Distortion of the Unclamped Range Rungs" gives the analysis.

The range bench gave the figures below on the schematic, in percent of a unit interval. Every packet had no extra crossing and no wrong bit, except where noted.

| Peak current | typ, before | typ | slow | fast |
|---|---|---|---|---|
| 10 uA | 0.7 | 0.48 | 1.83 | 3.27 |
| 20 uA | | 11.68 | 14.37 | 9.27 |
| 50 uA | | 22.18 | 26.69 | 18.56 |
| 100 uA | 33.9 | 27.18 | 34.07 | 20.81 |
| 200 uA | | 24.90 | 33.57 | 18.87 |
| 0.5 mA | 21.3 | 19.26 | 33.00 | 15.60 |
| 1 mA | 18.4 | 17.62 | 35.32 | 14.41 |
| 1.5 mA | | 18.29 | 37.93 | 14.96 |
| 2 mA | | 20.40 | 41.21 | 11.26 |
| 3 mA | | 45.19 | 100 (8 extra crossings, 5 wrong bits) | 86.56 |

The "before" column is the recorded range bench result at typ for the design of the recovery work, which was not run again. The dynamic range (stretch row, 74 dB) is 51.9 dB at typ, 52.9 dB at slow and 58.7 dB at fast, because the largest packet up to which every packet meets 20% is 20 uA at typ and slow and 50 uA at fast.

The 50 to 200 uA packets still miss 20% at typ, the 100 uA packet misses it by 0.8% at fast, and every packet from 50 uA up misses it at slow. The 3 mA packet (above the ladder's 1 mA target) fails at every corner. A first-order fall would need a time constant near 0.28 ns at 100 uA, against about 0.4 ns now, and the loop rows (55 degrees at every corner) stop Cf and Cl from going lower. At slow the strong packets are slower still, because the high side of the second stage leaves saturation at 1.08 V and the starving M4 falls to 2.7 uA in the headroom bench's burst, so the fall waits for M4 to recover.

## 8 Recovery Attempts That Failed

The attempts below were judged by the eye bench at typ from the schematic. Smaller trials were judged on a shortened copy of the eye deck (seven ones, seven zeros, then single and double ones) and are given after them.

1. **Damping with Cl alone.** Cl was raised from 25 fF to 97 fF on the first cut. The eye bench at typ gave run widths of 26.67% and 2 extra crossings (100), and the loop bench at typ a TIA margin of 59.3 degrees. The rebound after the seven ones fell to 24 mV, but rebounds elsewhere in the packet still crossed, and the fall from the clamped level got slower.
2. **Rl clamps removed.** With the common-mode fix of section 7.2 (items 1 and 2), no Rl clamps, Rf clamps of 40u/0.5u, Cf of 180 fF and Cl of 150 fF, the loop stays closed while limiting. The eye bench at typ gave 18.63% with no extra crossings, but the output swung to 0.93 V, the headroom bench at typ gave margins of -379 mV on M4 and -287 mV on M9, and the loop bench at typ gave a TIA margin at 0.5 mA of 31.4 degrees, under the 55 degree limit. At 0.5 mA the conducting Rf clamps raise the return ratio to 5.8 and nothing lowers the second-stage gain.

On the shortened deck the following did not help. A faster Class AB path (R = 0.15 or 0.2 at the same RK) shortened the fall by 0.04 to 0.06 ns but about doubled the rebound at typ. A tail unit that keeps M7 on raised the rebound at slow. A resistor of 0.3 to 1 kOhm in series with a larger Cl raised the margin at 0 mA to as much as 78 degrees but delayed the fall by 0.1 to 0.4 ns. Cf of 180 fF with Cl of 97 fF left a lightly damped ring near 800 MHz with a rebound of 74 mV. M1 and Mr1 with 1 um channels raised the peak of the common-mode transimpedance of the first cut to 51 kOhm (plain ngspice AC deck), because the larger gate capacitance slows the replica. RK of 0.5 (M9 of 100u, M5 of 100u) left the fall unchanged and raised the rebound. A CMFB with the old 5.4 pF Cc on a core close to the final one widened the common-mode swing at slow from 0.18 V to 0.22 V and left a 25.0 mV rebound at fast.

The attempts of the range work (section 7.4) are listed below. Loop figures are from the loop bench, and eye figures from a shortened copy of the eye deck (seven ones, seven zeros, then 1010011000111) at 50 uA, 100 uA and 1 mA, run on scratch netlists of the schematic, all at typ unless a corner is named.

3. **No Cl, little or no Cf.** Without Cf and Cl the TIA crossed over at 483 MHz with a margin of 51.8 degrees (M1 of 240u), and at 541 MHz with 52.5 degrees (M1 of 120u), under the 55 degree limit, and with M1 of 120u the 100 uA and 1 mA packets gave 100 (rings crossed the threshold). With Cf of 55 fF and no Cl (50.3 degrees) the 100 uA packet gave 40.5%, because the fall stopped at 33 mV and rose again to 45 mV 0.4 ns later before it settled.
4. **Cf alone or Cl alone removed.** Without Cf the margin was 47.7 degrees, and without Cl 43.6 degrees.
5. **Rl halved (two units in parallel) with Rs near 40 Ohm and no Cl.** The margin rose to 76.6 degrees but T fell to 6.7, the transimpedance fell to 3.2 kOhm at 200 MHz, and the 100 uA packet gave 61.1%.
6. **Least Cf.** Cf of 55 fF with Cl of 152 fF and M1 of 160u gave 19.1%, 22.6% and 16.0% at typ and 21.5%, 25.7% and 28.2% at slow, the best of the work, but the eye bench at fast gave 100 with 96 extra crossings (see "Rebound at the Fast Corner after the Cf Cut").
7. **Wider M5 for the slow corner.** M5 of 120u with the CMFB loads at 20u raised the CMFB return ratio at 0.5 mA and slow from 0.38 to 3.04 but cut the TIA margin at fast to 55.1 degrees, and M5 of 90u gave 1.14 and 55.6 degrees. The least I_D4 in the headroom bench's burst at slow stayed between 4.5 and 6.3 uA. On the final design, M5 of 90u with the CMFB loads at 15u gave a return ratio of 0.93 at 0.5 mA and slow, a TIA margin of 59.1 degrees at fast, and the same figures on the shortened deck at slow (26.5%, 33.6% and 33.5%).
8. **R = 1/9.** See "Class AB Ratio of One Ninth".
9. **Clamps with the body on the source.** With the body of every Rf and Rl clamp on its own source (which would need an isolated well), the shortened deck at slow gave 53.4%, 72.0% and 75.9% against 26.7%, 33.9% and 33.4% for the final design. The drain junction of each clamp then sits across Rf or Rl, which probably outweighs the lower knee. Only the Rf clamps changed gave 53.9%, 72.7% and 73.1%.

The sweeps below were also run. Cf from 5u to 9u and Cl from none to 14u on the loop bench gave margins of 40 to 58.6 degrees, and margins of 57 degrees or more came with crossovers of 491 MHz or less. Removing the Class AB devices, the input common-mode bypass capacitors or the DAC outputs left the tail of the 20 uA step in place. Wider tail units at the old M1 gave M3 margins of 43, 50 and 38 mV (twice the width) and 54, 60 and 48 mV (three times) at typ, slow and fast, and M1 of 120u took about 38 mV of that back, which is why M1 is 160u.

## 9 Design Failures

The failures met in the design of the first cut are listed in the order in which they were found, each with the shortest simulation that showed it. The recovery work is in sections 7 and 8.

1. **No stable common mode with M2 on a fixed replica bias.** The tail half at 0.175 V has an output conductance of 0.63 mS, and the input common mode follows the output common mode through Rf, so a rise of the input common mode raises I_D1, pulls less current from x through Rl and raises the outputs further. The loop gain g_ds3 Rl is 1.7 at typ while the CMFB pins x. A DC sweep of the input common mode with x pinned found no operating point, and start-up ramps of the planned core (M2 fed by a 1/12 stage-1 replica with its input device at vcmref less 17 mV) ended latched low on the 100 ns ramp (output common mode 0.25 V, x at 0.73 V, M5 off) and latched high on the 10 us ramp (0.84 V). A start-up path that lifts the inputs cannot help, because the upper state is wrong too. The cause is removed by the replica of section 1, whose input device sees the real input common mode, so that I_D2 follows I_D1 at DC. With the replica in place no start-up circuit is needed, because a low input turns the replica and M2 off.
2. **Fast common-mode amplifier on M2.** The first fix drove M2 from a differential pair comparing the output and x common modes through a diode load. It gave an output common mode within 9 mV of vcmref, but its return ratio had to overcome the positive loop of item 1 and crossed unity at 233 MHz with a phase of 179 degrees. The common-mode transimpedance peaked at 76 kOhm, against 0.39 kOhm at DC. This amplifier was replaced by the replica, and a slow version of it survives as the trim pair.
3. **Slow replica.** A replica at 1/12 scale with an unbypassed 25 kOhm input sense lagged the tail by its vb2 pole, which left a high-pass residue of the positive loop and a common-mode resonance near 43 MHz (peak 57 kOhm). The replica was raised to 1/4 scale, 97 fF bypass capacitors were added to the input sense, and the CMFB crossover was moved from 35 MHz to 14 MHz with Cc of 5.4 pF. The peak fell to 3.2 kOhm.
4. **DC error of the replica alone.** The M2 drain sits at vdd less V_GS4 while the Mla diode sits at vdd less V_SG2, and the Mr1 drain follows vb2. The replica alone left the output common mode 62 mV above vcmref at slow and 68 mV below it at fast. The trim pair brings this to +15 mV and -23 mV, and with Mlc to +6.5 mV and -5.7 mV.
5. **Cascode bias for M9.** A cascode on M9 needs a gate bias two PMOS gate-source voltages below vdd and above a current sink. Built as a diode stack, it collapsed to 0.04 V at typ and cannot work at 1.08 V. Instead R was set to 1/10, which puts M6 on 2 of the 20 M4 fingers at the vcmref replica's finger width, K stays 7, and M7 is sized so that its drain sits at the output common mode at typ. RK is then 0.63 to 0.76 with no cascode, and the output keeps the headroom a cascode would take. The design point therefore has RK = 0.70 rather than 7/9.
6. **Loop gain of the plain pair.** Without degeneration, M1 at gm/Id near 15 gives g_m1 of 11 mS and T near 30. Rs between the split tails sets T below 12, which holds the transimpedance within 4.3 to 5.5 kOhm over the corners.
7. **Phase margin of the TIA loop.** Without compensation the margin was 40 degrees at typ. Cf across Rf and Cl across Rl give 59 to 61 degrees at the three corners. A first estimate that left Cf outside the cut read 68 degrees and was discarded.
8. **Clamp size.** Clamps of 10u/0.5u let the outputs reach both rails at 1 mA (0.91 V differential). Clamps with 2 um channels were slower. Equal clamps of 40u/0.5u on Rf and Rl held the swing to 0.70 V but let the Rl clamps limit first (section 7.1).

The failures met in the range work have notes of their own: "Distortion of the Unclamped Range Rungs", "Rebound at the Fast Corner after the Cf Cut", "Class AB Ratio of One Ninth" and "Headroom Figures Lost After the Burst Transient".

## 10 Not Run and Weak Spots

The following were not run and must not be taken as checked:
- The 24 mismatch samples of the trim bench. The mismatch runs of the final design are the six scratch samples of section 4 and the two trim samples of section 5, so the spread of RK and of the rebound at fast is not known.
- The closed-loop common-mode transimpedance, which was not repeated after the range work, and the split of the input noise by source.
- The benches at the crossed corners other than the operating point and the loop bench of section 4, and layout, extraction and LVS.

The weak spots found so far are listed below.
- The 1 mA pulse-width row fails at slow (35.32% UI, eye bench). The high side of the second stage leaves saturation at 1.08 V, and the starving M4 falls to 2.7 uA in the headroom bench's burst, so the fall waits for M4 to recover.
- The range rungs of 50 to 200 uA miss 20% at typ (22.2 to 27.2%) and slow (26.7 to 34.1%), and 100 uA misses it at fast (20.8%). Section 7.4 gives the cause.
- RK at 0.5 mA DC is 0.925 at fast, above the 0.82 limit, and RK with no photocurrent reaches 0.842 at fast in mismatch ("Class AB Ratio of One Ninth", section 6).
- At slow and 0.5 mA DC the CMFB return ratio is 0.35, because M5 of the high side leaves saturation. The x common mode is then held only loosely.
- The trim loop crosses over at 6.7 to 10.5 MHz at 0 mA, level with the CMFB at 6.3 to 6.7 MHz, so the two common-mode loops are not separated in frequency. Both margins are above 79 degrees, but their large-signal interaction has not been examined ("Stage-1 Trim Loop", section 3).
- The largest rebound after a 1 mA fall at fast is 13.2 mV on a copy of the eye deck (scratch netlist of the final design), 11.8 mV under the threshold. The TIA margin is 59.5 degrees at fast and 4.5 degrees above the limit at worst, and the drawn block's wiring will lower it, so the loop and eye rows must be run again on the extracted netlist.
- The tail M3 has 29 to 46 mV of saturation margin over the three corners, under the 50 mV aimed at, although the six mismatch samples of section 4 kept it above 31 mV at typ.
- ltia_cmfb carries 15 pF in Cc and the core 1.9 pF of trim filter capacitance, which the layout must place. The rhigh sense resistors are 61.5 um long instead of 389 um.

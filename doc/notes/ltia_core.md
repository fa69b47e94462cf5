# ltia_core and ltia_cmfb

## 1 Design

ltia_core is the amplifier of LTIA, a fully differential two-stage Cherry-Hooper TIA with rppd feedback resistors Rf and load resistors Rl, anti-parallel diode-connected NMOS clamps across every Rf and Rl, and the Class AB transconductor of "CMOS Limiting Optical Preamplifiers Using Dynamic Biasing for Wide Dynamic Range" (section 3.2). ltia_cmfb senses the common mode of the M4 gates (xp, xn) and drives the M5 gates through vb5, which pins I_D4 to the vcmref replica. Both cells use sg13_lv devices at 1.2 V with rppd and cap_cmim passives only.

Per half circuit, the input device M1 sits on its own tail half M3, and the two M1 sources are joined by the degeneration resistor Rs, which sets the loop gain T near 8 without costing tail headroom. M2 is the PMOS load of the first stage. M4 is the second-stage NMOS with Rl from its drain to its gate, and M5 is the PMOS source that the CMFB controls. Each Rf runs from an output to the opposite input, because the two stages together do not invert. M6 copies M4 at R = 1/10 into the diode M7, and M9 copies M7 at K = 7 into the opposite output. In quiescence I_D4 = I_D5/(1 - RK), and under a strong pulse the starving side of the second stage gets current from the side that has too much.

The first stage sets its own common mode. M2 is driven from vb2, the gate of the diode Mla, which carries the current of a quarter-scale replica of one stage-1 half (Mr1 on three tail units Mrt). Mr1 has the density of M1 and its gate sits on the real input common mode (icm, sensed by Rip and Rin with the bypass capacitors Cip and Cin). The replica tail therefore sees the drain voltage of M3, and M2 follows every change of the tail current. A trim pair (Ma, Mb on one tail unit) compares the output common mode with the x common mode through 200 kOhm sense resistors and adds up to 60 uA to the Mla diode. Cto and Ctx keep this trim below a few megahertz, where it removes the DC error of the replica. vb2 is an output of ltia_core. Section 7 gives the failures that led to this structure.

Cf across each Rf places a zero near the loop crossover, and the smaller Cl across each Rl splits the second-stage poles. Estimated wire loads (cap_cpara) of 30 fF on the inputs, 20 fF on x and 30 fF on the outputs are in the schematic until the block is drawn. Junction areas are left to the kit, which computes them from w and ng.

## 2 Ports

The port order of each subcircuit is given below. The bias cell supplies vbn (the gate of a diode-connected tail unit carrying 70 uA) and vcmref (a 3u/0.5u diode at 70 uA, 1/20 of M4).

| Cell | Port | Dir | Description |
|---|---|---|---|
| ltia_core | vdd, vss | supply | 1.08 to 1.32 V |
| ltia_core | inp, inn | in | photodiode terminals and DAC outputs |
| ltia_core | outp, outn | out | differential output, 100 fF each |
| ltia_core | xp, xn | out | M4 gates, sensed by ltia_cmfb |
| ltia_core | vb2 | out | M2 gate, driven inside the core by Mla |
| ltia_core | vbn | in | tail unit gate (28 unit gates in the core and 2 in ltia_cmfb, about 0.9 pF) |
| ltia_core | vb5 | in | M5 gates, from ltia_cmfb |
| ltia_cmfb | vdd, vss | supply | |
| ltia_cmfb | xp, xn | in | sensed through 20 kOhm each |
| ltia_cmfb | vcmref | in | reference for the x common mode |
| ltia_cmfb | vbn | in | two tail units |
| ltia_cmfb | vb5 | out | M5 gate drive |

Note that ltia_bias must not drive vb2. Its stage-1 replica is no longer needed, and its vb2 output must stay unconnected at the top level.

## 3 Devices

All channels are 0.5 um. The sizes and the reason for each are listed below, per side where a device has a p and an n copy. The units shared with ltia_bias are listed in "Core unit devices shared by ltia_core and the replicas in ltia_bias".

| Device | Size | Reason |
|---|---|---|
| M1 | 240u, ng=24 | gm/Id near 15 at 0.73 mA, leaves 0.17 V on M3 at typ |
| M3 | 12 tail units (120u, ng=12) | 0.73 mA at the tail's 0.175 V |
| Rs | rppd 2u x 2.97u, 420 Ohm | T of 7.2 to 8.2 over the corners, no tail headroom used |
| M2 | 120u, ng=24 | 24/7 of Mla, current set by the replica |
| Mr1, Mrt | 60u ng=6, 3 tail units | quarter-scale replica of a stage-1 half |
| Mla | 35u, ng=7 | diode for vb2, 7 of the 24 M2 fingers |
| Rip, Rin | rppd 50 kOhm each | input common-mode sense, 100 kOhm across the inputs |
| Cip, Cin | cap_cmim 8u x 8u, 97 fF | keep the replica ahead of the 45 MHz input common-mode pole |
| Ma, Mb, Mat | 10u, one tail unit | trim pair, up to 60 uA into Mla |
| Mlb | 5u | copies the Ma drain voltage |
| Rop, Ron, Rxp, Rxn | rppd 200 kOhm each | output and x common-mode sense for the trim pair |
| Cto, Ctx | cap_cmim 25u x 25u, 0.94 pF | trim acts below a few megahertz |
| M4 | 60u, ng=20 | 20 fingers of the 3u vcmref replica, 1.40 mA |
| M5 | 60u, ng=12 | 6 x the CMFB load at the same density |
| Rf, Rl | rppd 1u x 10.4u, 2.76 kOhm | equal units, 2 Rf T/(1+T) near 5 kOhm |
| Cf | cap_cmim 8u x 8u, 97 fF | loop zero near crossover |
| Cl | cap_cmim 4u x 4u, 25 fF | splits the second-stage poles |
| Clamps (4 per side) | 40u, ng=8 | 34 fF across Rf when off, 0.70 V differential swing at 1 mA (typ) |
| M6 | 6u, ng=2 | 2 of the 20 M4 fingers, R = 1/10 |
| M7 | 20u, ng=4 (4 units of 5u) | drain near the output common mode at typ |
| M9 | 140u, ng=28 (28 units of 5u) | K = 7 |
| Rsp, Rsn (ltia_cmfb) | rppd 20 kOhm | x common-mode sense |
| Cbp, Cbn (ltia_cmfb) | cap_cmim 4u x 4u, 25 fF | cancel the sense pole |
| Mc, Md (ltia_cmfb) | 20u, ng=2 | pair at 60 uA a side |
| Mt (ltia_cmfb) | 2 tail units | 123 uA |
| Me, Mf (ltia_cmfb) | 10u, ng=2 | M5 density, no systematic offset |
| Cc (ltia_cmfb) | cap_cmim 60u x 60u, 5.4 pF | CMFB crossover near 14 MHz, below the first-stage common-mode resonance |

The capacitance across each Rf is 131 fF at the operating point, of which 34 fF is the clamp pair and 97 fF is Cf.

## 4 Operating Point

The operating point of the schematic with stand-in bias is given below. R, K and the currents are those of the p half. A margin is V_DS less the PSP saturation voltage of the device.

| Quantity | typ | slow | fast |
|---|---|---|---|
| I_D2 (mA) | 0.727 | 0.694 | 0.765 |
| I_D4 (mA) | 1.388 | 1.365 | 1.404 |
| I_D5 (mA) | 0.421 | 0.517 | 0.333 |
| I_D6 = I_D7 (mA) | 0.139 | 0.127 | 0.149 |
| I_D9 (mA) | 0.972 | 0.861 | 1.067 |
| N = I_D4/I_D2 | 1.91 | 1.97 | 1.83 |
| R | 0.1000 | 0.0927 | 0.1065 |
| K | 7.001 | 6.802 | 7.139 |
| RK | 0.700 | 0.631 | 0.760 |
| RK at 0.5 mA DC, p and n halves | 0.668, 0.757 | | |
| T, DC return ratio at the inputs | 7.84 | 8.24 | 7.19 |
| margin of M3 (V) | +0.006 | +0.031 | -0.017 |
| margin of M4 (V) | +0.300 | +0.401 | +0.192 |
| margin of M5 (V) | +0.394 | +0.202 | +0.582 |
| margin of M9 (V) | +0.395 | +0.236 | +0.550 |
| output common mode less vcmref (mV) | -4.2 | +15.0 | -22.9 |
| core and CMFB supply (mA) | 4.88 | 4.74 | 5.02 |

The tail M3 runs at the edge of saturation at every corner. Its current at 0.175 V is 87% of that of the diode unit, which the 12 units allow for, and the replica tail runs on the same curve. With I_TOT = 2(I_D2 + I_D4 + I_D6) = 4.51 mA, equation (12) of the reference gives an ideal-mirror bound of 0.36 I_TOT, or 1.64 mA.

## 5 Measured Figures

Every figure below is from the schematic with stand-in bias. vbn and vcmref come from their diode units fed 70 uA by bench sources, and the DAC common mode is a 6.3 uA bench sink on each input. The photodiode is 0.5 pF and 20 Ohm on each input with a 10 MOhm shunt, and each output carries 100 fF. The decks ran through signoff sim in a private project at the three corners of the specification.

| Figure | Deck | typ | slow | fast | Limit |
|---|---|---|---|---|---|
| transimpedance at +-10 uA (kOhm) | small.sp | 4.84 | 5.31 | 4.32 | 4.0 to 6.0 |
| bandwidth (MHz) | small.sp | 532 | 453 | 558 | at least 180 |
| peaking of the transimpedance (dB) | small.sp | 0.0 | 0.0 | 0.0 | |
| input noise, 100 kHz to 250 MHz (nA rms) | small.sp | 63.3 | 59.9 | 68.6 | at most 250 |
| pulse-width distortion, 1 mA PRBS7 (% UI) | eye.sp | 13.0 | 22.7 | 13.1 | at most 20 |
| least I_D4 during the 1 mA pattern (mA) | eye.sp | 0.158 | 0.056 | 0.106 | above 0 |
| pulse-width distortion, 1.5 mA PRBS7 (% UI) | overload.sp | 14.8 | 27.9 | 12.6 | at most 20 (stretch) |
| least I_D4 during the 1.5 mA pattern (mA) | overload.sp | 0.083 | 0.014 | 0.035 | above 0 |
| CMFB loop, DC return ratio at 0 mA | cmloop.sp | 11.9 | 9.9 | 12.9 | positive |
| CMFB loop margin at 0 mA (deg) | cmloop.sp | 68.7 | 74.0 | 62.7 | at least 55 |
| CMFB loop, DC return ratio at 0.5 mA | cmloop.sp | 8.1 | 0.59 | 8.8 | positive |
| CMFB loop margin at 0.5 mA (deg) | cmloop.sp | 87.1 | unbounded | 84.2 | at least 55 |
| start-up settling after 90% supply, worst ramp (us) | startup.sp | 0.12 | 0.19 | 0.07 | at most 5 |
| final output common mode less vcmref (mV) | startup.sp | 4.2 | 15.0 | 22.9 | within 40 |
| RK | op.sp | 0.700 | 0.631 | 0.760 | at most 0.82 |
| core and CMFB power (mW) | op.sp | 5.86 | 5.12 | 6.62 | 7.5 for the macro at typ |

The pulse-width figure is the largest deviation of any run of equal bits from its ideal width, with the crossing taken at the midpoint of the settled one and zero levels, over the second period of the pattern. Both supply ramps (100 ns and 10 us from 0 V) settle to the same final common mode, and the worse of the two is listed. The bench currents of the start-up deck follow the supply up to 90% of its final value.

The input noise at typ splits as follows (plain ngspice .noise of the same fixture). Note that the rppd resistors do contribute in .noise.

| Source | nA rms | Share of noise power |
|---|---|---|
| M2 | 41.3 | 43% |
| Rf | 27.0 | 18% |
| M3 | 24.6 | 15% |
| Rs | 20.4 | 10% |
| M1 | 15.7 | 6% |
| M6, M7, M9 | 11.2 | 3% |
| Rl | 9.5 | 2% |
| replica and trim | 6.5 | 1% |
| M4, M5 | 4.8 | 1% |
| ltia_cmfb | 3.4 | 0.3% |
| total | 63.3 | |

A DC sweep of the photocurrent at the slow corner (plain ngspice) keeps I_D4 of the starving side at 0.16 mA at 1 mA and 0.07 mA at 1.5 mA. At 1 mA the outputs sit at 0.95 V and 0.21 V, and M4 of the low side, M5 of the high side and the M9 that feeds the high side are out of saturation by 0.10 V, 0.22 V and 0.20 V.

## 6 Loops

Each loop was broken with Tian's method in plain ngspice. The TIA loop is cut at both inputs in a copy of the netlist where Rf, Cf and the Rf clamps end on probe nodes, in differential mode (dm) and common mode (cm). The stage-1 loop is cut between Mla and the M2 gates (vb2). The CMFB loop is cut at vb5, between the two cells, which the cmloop.sp deck of section 5 does through signoff. A margin is 180 degrees less the distance of the phase at unity return ratio from 180 degrees. Where the return ratio never reaches 1 the margin is unbounded, and the peak return ratio is given.

| Loop | typ 0 mA | slow 0 mA | fast 0 mA | typ 0.5 mA | slow 0.5 mA | fast 0.5 mA |
|---|---|---|---|---|---|---|
| TIA dm, DC return ratio | 7.84 | 8.24 | 7.19 | 0.66 | 0.33 | 0.66 |
| TIA dm, crossover (MHz) | 375 | 378 | 352 | none | none | none |
| TIA dm, margin (deg) | 60.8 | 63.4 | 59.1 | unbounded (peak 0.67) | unbounded (0.36) | unbounded (0.72) |
| TIA cm, DC return ratio | -0.088 | -0.069 | -0.141 | -0.069 | -0.066 | -0.056 |
| TIA cm, peak return ratio | 0.49 | 0.45 | 0.53 | 0.13 | 0.09 | 0.11 |
| stage 1 (vb2), DC return ratio | -5.47 | -6.86 | -4.19 | 0.48 | 0.28 | 0.46 |
| stage 1 (vb2), margin (deg) | 44.0 | 48.9 | 43.4 | unbounded | unbounded | unbounded |

The TIA loop in common mode carries a small positive feedback (the tail's output conductance acting through Rf, as in section 7.1), which the replica reduces to below 0.15 at DC and which stays below 0.53 at every frequency, so it cannot oscillate. The TIA cut is therefore judged in differential mode, and the common-mode rows are carried by the CMFB cut at vb5.

The stage-1 loop at zero current encloses that positive path while it is still above 1, because the cut at vb2 removes the replica. Its DC return ratio is therefore negative. The open loop has one right-half-plane pole, the Nyquist curve encircles -1 once counter-clockwise, and it passes -1 with 43 degrees or more to spare. The closed-loop common-mode transimpedance from both inputs to the output common mode is 0.29 kOhm at DC and peaks at 3.2 kOhm near 26 MHz at typ.

## 7 Design Failures

The failures met in the design are listed in the order in which they were found, each with the shortest simulation that showed it.

1. **No stable common mode with M2 on a fixed replica bias.** The tail half at 0.175 V has an output conductance of 0.63 mS, and the input common mode follows the output common mode through Rf, so a rise of the input common mode raises I_D1, pulls less current from x through Rl and raises the outputs further. The loop gain g_ds3 Rl is 1.7 at typ while the CMFB pins x. A DC sweep of the input common mode with x pinned found no operating point, and start-up ramps of the planned core (M2 fed by a 1/12 stage-1 replica with its input device at vcmref less 17 mV) ended latched low on the 100 ns ramp (output common mode 0.25 V, x at 0.73 V, M5 off) and latched high on the 10 us ramp (0.84 V). A start-up path that lifts the inputs cannot help, because the upper state is wrong too. The cause is removed by the replica of section 1, whose input device sees the real input common mode, so that I_D2 follows I_D1 at DC. With the replica in place no start-up circuit is needed: a low input turns the replica and M2 off.
2. **Fast common-mode amplifier on M2.** The first fix drove M2 from a differential pair comparing the output and x common modes through a diode load. It gave an output common mode within 9 mV of vcmref, but its return ratio had to overcome the positive loop of item 1 and crossed unity at 233 MHz with a phase of 179 degrees. The common-mode transimpedance peaked at 76 kOhm, against 0.39 kOhm at DC. This amplifier was replaced by the replica, and a slow version of it survives as the trim pair.
3. **Slow replica.** A replica at 1/12 scale with an unbypassed 25 kOhm input sense lagged the tail by its vb2 pole, which left a high-pass residue of the positive loop and a common-mode resonance near 43 MHz (peak 57 kOhm). The replica was raised to 1/4 scale, 97 fF bypass capacitors were added to the input sense, and the CMFB crossover was moved from 35 MHz to 14 MHz with Cc of 5.4 pF. The peak fell to 3.2 kOhm.
4. **DC error of the replica alone.** The M2 drain sits at vdd less V_GS4 while the Mla diode sits at vdd less V_SG2, and the Mr1 drain follows vb2. The replica alone left the output common mode 62 mV above vcmref at slow and 68 mV below it at fast. The trim pair brings this to +15 mV and -23 mV.
5. **Cascode bias for M9.** A cascode on M9 needs a gate bias two PMOS gate-source voltages below vdd and above a current sink. Built as a diode stack, it collapsed to 0.04 V at typ and cannot work at 1.08 V. Instead R was set to 1/10, which puts M6 on 2 of the 20 M4 fingers at the vcmref replica's finger width, K stays 7, and M7 is sized so that its drain sits at the output common mode at typ. RK is then 0.63 to 0.76 with no cascode, and the output keeps the headroom a cascode would take. The design point therefore has RK = 0.70 rather than 7/9.
6. **Loop gain of the plain pair.** Without degeneration, M1 at gm/Id near 15 gives g_m1 of 11 mS and T near 30. Rs of 420 Ohm between the split tails sets T to 7.2 to 8.2, which holds the transimpedance within 4.3 to 5.3 kOhm over the corners. T was set below 10 to buy phase margin.
7. **Phase margin of the TIA loop.** Without compensation the margin was 40 degrees at typ. Cf of 97 fF across Rf and Cl of 25 fF across Rl give 59 to 63 degrees at the three corners. A first estimate that left Cf outside the cut read 68 degrees and was discarded.
8. **Clamp size.** Clamps of 10u/0.5u let the outputs reach both rails at 1 mA (0.91 V differential) and gave 20.1% UI at typ. Clamps with 2 um channels were slower (28.9% UI). The 40u/0.5u clamps hold the swing to 0.70 V and give 13.0% UI at typ.
9. **Pulse width at the slow corner.** At slow the 1 mA figure is 22.7% UI and the 1.5 mA figure 27.9% UI, over the 20% limit. At the trailing edge of a pulse the output waits while the inputs slew back from their excursion, and during the pulse the high output holds M5 and M9 out of saturation. This failure is open.

## 8 Not Run and Weak Spots

The following were not run and must not be taken as checked:
- Mismatch samples of any kind, including the spread of RK, of the output offset before trim and of the output common mode. The replica devices and the trim pair are small, so the common-mode spread may reach tens of millivolts.
- The real ltia_bias, its start-up and its loading of vbn and vcmref, and the full ltia subcircuit with the DAC and the comparator.
- The project's own benches and signoff configuration, the dynamic-range row and the channel row.
- Crossed corners, layout, extraction and LVS.

The weak spots found so far are listed below.
- The 1 mA pulse-width row fails at slow (22.7% UI). I_D4 of the starving side falls to 0.056 mA during the pattern there, and to 0.014 mA at 1.5 mA.
- At slow and 0.5 mA DC the CMFB return ratio falls to 0.59, because M5 of the high side leaves saturation. The x common mode is then held only loosely.
- The tail M3 sits at the edge of saturation, so I_D2 depends on the input common mode and on the vcmref replica.
- The TIA loop in common mode has a small positive DC return ratio at the input cut (section 6).
- ltia_cmfb carries 5.4 pF in Cc and the core 1.9 pF of trim filter capacitance, which the layout must place.

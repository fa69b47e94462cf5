# Saturation of the Second Stage at the Slow Corner

## 1 Failure

The 1 mA eye misses 20% at the slow corner only: 40.3% on the extracted core and 35.6% on the schematic, against 19.6% and 16.0% at typ and fast (extracted). The range rungs from 50 uA miss at slow too. The cause is that the second stage saturates at the top of its swing from about 200 uA on, and the fall out of saturation is slow.

## 2 Cause

A plain ngspice operating point of the macro's schematic at slow (ss, 1.08 V, -20 C, wcs) gives the levels below. The photocurrent is DC.

| Photocurrent | outp (V) | outn (V) | inp less inn (mV) | Rf clamp current (uA) | I_D4 of the high side (uA) |
|---|---|---|---|---|---|
| 0 | 0.608 | 0.608 | 0 | 0 | 1392 |
| 200 uA | 0.978 | 0.215 | 73 | 58 | 732 |
| 0.5 mA | 0.987 | 0.182 | 153 | 334 | 298 |
| 1 mA | 0.954 | 0.192 | 288 | 814 | 72 |

At 200 uA the high output is already within 0.1 V of the supply while the Rf clamps carry only 58 uA, so M5 and M9 of that side leave saturation before the clamps limit. The sum does not fit. The output common mode is V_GS of M4 (0.61 V), and an Rf clamp drops 0.49 to 0.54 V at 0.8 mA at this corner, so an output that stayed out of saturation would need about 2 x 0.5 V of swing below 1.08 V less the saturation voltage of M5 and M9. The output therefore sits at the rail, the clamps set the inputs instead (inp less inn is 2 V_clamp less the output swing), and the inputs wind up by 0.29 V differential.

The fall after a run of ones at slow was read from a copy of the eye deck that saves the inner nodes (schematic core, scratch). The inputs cross 0.45 ns after the photocurrent edge, the x nodes 0.9 ns and the outputs 1.6 ns, against 0.3, 0.6 and 0.95 ns at typ. The output stage is the slowest part. While outp falls from the rail, M9n and M5p leave triode and deliver more current (up to 1.3 and 0.9 mA) against M4p, because g7n is still low from the burst and the common-mode loop has pulled vb5 from 0.34 V to 0.18 V during it. After the packet both outputs sit near 0.72 V until the common-mode loop recovers.

## 3 Attempts

Every attempt below changed sizes in a scratch copy of the core's schematic netlist (no wire loads) inside the macro, run by plain ngspice copies of the eye deck (1 mA PRBS7, 560 ns, tools/eye.py) and of the loop deck (tools/loop.py) at the three corners. The figures are the 1 mA distortion in % of a unit interval at typ, slow and fast, and the TIA margin at 0.5 mA where it was run. 100 means extra crossings.

| Change from the landed core | typ | slow | fast | pm_tia_500u, typ and fast (deg) |
|---|---|---|---|---|
| none | 17.34 | 35.55 | 14.11 | 98.5, 86.0 |
| Rl clamps 60u, Cl 9u | 21.90 | 41.62 | 18.02 | |
| Rl clamps 12u, Cl 10.5u | 15.53 | 30.94 | 12.58 | 57.8, 48.5 |
| no Rl clamps, Cl 10.8u | 13.53 | 24.17 | 100 | |
| Rf clamps 160u, Cf 6.5u | 16.40 | 33.69 | 13.37 | |
| Rf clamps 200u, Cf 5u | 15.82 | 31.76 | 12.93 | 67.6, 61.2 |
| Rf clamps 240u, Cf 3u | 15.48 | 30.54 | 12.68 | |
| Rf clamps 200u, Cf 5u, Rl clamps 12u | 14.51 | 27.51 | 11.86 | 41.2, 35.9 |
| M7 40u and M9 280u at 0.7 um | 17.17 | 33.50 | 14.80 | |
| M7 15u and M9 105u at 0.5 um | 16.22 | 32.74 | 13.19 | |
| M7 30u and M9 210u at 0.5 um | 16.22 | 30.50 | 13.89 | |
| Rf clamps 200u, Cf 5u, M7 30u and M9 210u at 0.5 um | 14.97 | 27.21 | 12.79 | 56.8, 56.1 |
| Rf clamps 160u, Cf 6.5u, M7 30u and M9 210u at 0.5 um | 15.46 | 28.72 | 13.19 | 66.4, 65.0 |
| Rf clamps 160u, Cf 6.5u, M7 20u and M9 140u at 0.5 um | 15.28 | 29.54 | 12.72 | 67.3, 62.0 |
| output common mode 108 mV under x (ideal 40 uA into each x node and each input) | 16.92 | 31.46 | 13.88 | |
| input common mode lifted by 30 uA PMOS sources on inp and inn | 17.82 | 36.05 | 14.40 | 98.5, 86.3 |
| CMFB capacitor Cc doubled | 17.34 | 34.64 | 14.11 | |
| vb5 held by 10 nF (not a design, a bound on the common-mode wind-up) | 17.33 | 30.55 | 13.86 | |

The body of each Rf clamp on its own source (an isolated well) lowered the clamp drop at 1 mA and slow by 45 mV only, and the high output stayed at 0.956 V. The attempts of "ltia_core and ltia_cmfb" section 8 (items 7 and 9) are earlier runs of the same kind.

Each gain at 1 mA costs elsewhere. Stronger Rf clamps with less Cf conduct earlier and slow the unclamped rungs. The four-rung ladder (50, 100, 200 and 500 uA, same scratch copies) gave 22.6, 28.0, 25.6 and 19.2% at typ and 27.4, 35.6, 34.8 and 33.4% at slow for the landed core, and 23.6, 30.2, 26.5 and 18.0% at typ and 28.9, 40.5, 41.7 and 30.1% at slow with Rf clamps of 160u, Cf of 6.5u and M7 and M9 at 0.5 um. Weaker Rl clamps lose the margin of the TIA loop at 0.5 mA, which those clamps hold down. The best 1 mA figure at slow with every loop row kept (28.7%) is still 8.7% over the limit on the schematic, and the extraction adds about 4.7% at this corner.

## 4 Status

The landed core is unchanged, because no attempt met the row at slow and each of the better ones made the range ladder or a loop margin worse. The row stays in signoff/pending. The levers not yet tried are changes of the plan, each needing a review first: a common-mode shift through Rl that puts the outputs under V_GS of M4, a limit on the swing of vb5 during a packet, and a clamp whose knee does not depend on the NMOS threshold at -20 C.

The input lift of section 3 gives the tail M3 105, 122 and 86 mV of saturation margin at typ, slow and fast (against 37, 46 and 29 mV), but it costs 0.3 to 0.5% of the 1 mA eye, and the extracted eye at typ has 0.4% to spare, so it was not built.

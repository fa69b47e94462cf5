# Class AB Ratio of One Ninth

## 1 Failure

The specification asks for R = 1/9 and K = 7 as ratios of equal units. With M4 cut from 20 to 18 fingers of the 3 um vcmref unit, M6 at 2 fingers (R = 1/9) and M7 and M9 as before, the loop bench on the schematic gave the RK figures below (scratch netlists, same deck, no mismatch).

| Corner | rk_0 | rk_500u |
|---|---|---|
| typ | 0.775 | 0.840 |
| slow | 0.701 | 0.661 |
| fast | 0.842 | 0.950 |

The 0.82 limit of both rows is crossed at typ and fast.

## 2 Cause

The nominal RK is 7/9 = 0.778, so only 5% is left for drain-voltage mismatch. At 0.5 mA DC the heavy side of the output falls to about 0.3 V, while M6 sits at the M7 diode voltage, vdd less V_SG7 (about 0.75 V at fast). The channel-length modulation of the 0.5 um units then raises R to 0.137 at fast. The M6 drain voltage follows vdd and the M4 drain voltage follows the output, so no fixed cascode bias matches them at both 0 and 0.5 mA.

## 3 Attempts

Narrower or longer M7 and M9 units (K still 7) raise V_SG7, lower the M6 drain and lower RK. They also slow the Class AB path. The loop bench and a shortened copy of the eye deck (seven ones, seven zeros, then 1010011000111, at 50 uA, 100 uA and 1 mA) gave the following.

| M7, M9 | rk_0, rk_500u at fast | 1 mA packet, typ | 1 mA packet, slow |
|---|---|---|---|
| 20u and 140u at 0.5 um | 0.842, 0.950 | not run | not run |
| 10u and 70u at 0.5 um | 0.807, 0.897 | not run | not run |
| 10u and 70u at 0.7 um | 0.787, 0.862 | 21.8% | 47.6% |
| 10u and 70u at 1 um | 0.760, 0.791 | 26.7% | not run |

The design of that date gave 18.4% and 35.4% on the same packet. Only the 1 um units meet the RK rows, and they cost 8% of a unit interval at typ, because the least I_D4 in the packet falls from 69 uA to 19 uA.

## 4 First Decision

M6 was kept at 2 of the 20 M4 fingers (R = 1/10), with M7 and M9 at 0.7 um for the rebound at fast (see "Rebound at the Fast Corner after the Cf Cut"), which gave rk_500u of 0.848 at fast. Sections 5 and 6 replace this decision.

## 5 Later Attempt

The landed core (M7 of 20u and M9 of 140u at 0.7 um) was run again with M4 at 18 fingers of 3.5 um and M6 at 2 (R = 1/9, M4 still 63 um wide), by a plain ngspice operating point of the macro's schematic at fast (scratch netlist). RK was 0.818 at 0 and 0.929 at 0.5 mA. At 0.5 mA the heavy half gives R = 0.135 and K = 6.86, and the other half R = 0.109 and K = 7.18. M4 of the heavy half sits at V_DS = 0.226 V, close to the edge of saturation, while M6 sits at 0.56 V, so the excess is the triode region of M4 rather than channel-length modulation. A wider M4 with a lower saturation voltage is the next lever. With M7 and M9 at 0.5 um (30u and 210u) RK at 0.5 mA rose to 0.946.

## 6 One Ninth Built

R = 1/9 is now built as unit counts: M4 is nine units of two 3.5 um fingers and M6 one such unit, M7 four and M9 twenty-eight 5 um units. M4 runs at the density of the 3 um vcmref replica, so I_D4 rose from 1.40 to 1.50 mA. The rows that bind were run on the extracted core by `signoff sim` while choosing the channel of M7 and M9 (1 mA eye at typ, slow and fast in % of a unit interval, extra crossings in brackets, and rk_0 and rk_500u at fast).

| M4 finger, M7 and M9 | eye typ | eye slow | eye fast | rk_0, rk_500u at fast |
|---|---|---|---|---|
| 3.5u, 5u at 0.7 um | 19.19 | 38.51 | 100 (3) | 0.818, 0.930 |
| 3u, 5u at 0.7 um | 19.65 | 39.88 | 100 (51) | 0.826, 0.936 |
| 3.5u, 4u at 0.7 um | 19.52 | 40.14 | 100 (32) | 0.807, 0.911 |
| 3.5u, 4u at 0.8 um | 20.43 | 43.09 | 15.85 | 0.799, 0.900 |
| 3.5u, 5u at 0.75 um (built) | 19.60 | 39.84 | 15.58 | 0.814, 0.925 |

The design with R = 1/10 gave 19.61, 40.26 and 16.0 on the same benches. The larger RK raises the rebound at fast, and the longer channel of M7 and M9 takes it back, so the built design gives the same eye at typ and a slightly better one at slow and fast.

RK holds 0.82 at typ and slow, also over the eight mismatch samples at typ (rk_0 at most 0.778, rk_500u at most 0.8197). At fast it does not. rk_500u is 0.925 nominal, and the mismatch rows run at fast outside CI (`signoff sim signoff/ltia.toml classab --corner fast`, eight samples) gave rk_0 from 0.801 to 0.842 and rk_500u from 0.907 to 0.960. Every figure stays under 1, so the bias cannot run away, and the CMFB holds I_D4 whatever RK is. The cause is section 5's: M4 of the heavy half near the edge of saturation, and the drain of M6 at the M7 diode voltage, 0.15 V above the output at fast.

## 7 RK at Slow and the Model's Class AB Bound

The model's cut-off photocurrent uses the R and K measured on the transistors, so the row model_classab_bound misses at slow (5.6%) because RK there is 0.682 against the 0.778 of R = 1/9 and K = 7. Three changes of the schematic core were run to raise RK at slow, each with `signoff sim signoff/ltia.toml classab model --corner slow,fast --samples 0 --schematic` in a throw-away copy of commit bbbf478 (the product itself is unchanged). The results are given below.

| Core | rk_0 slow | rk_0 fast | rk_500u fast | bound error slow (%) | bound error fast (%) | model bandwidth error fast (%) |
|---|---|---|---|---|---|---|
| as built | 0.682 | 0.814 | 0.925 | 5.61 | 2.14 | 5.85 |
| M6 7.6 um (R up by 8.6%) | 0.743 | 0.884 | 0.997 | 1.13 | 7.28 | 6.83 |
| M7 24 um and M9 168 um (both 1.2 times) | 0.691 | 0.823 | 0.938 | 4.89 | 2.79 | 4.78 |
| M4 and M6 at L = 0.75 um, W 1.5 times | 0.675 | 0.802 | 0.921 | 7.12 | 9.83 | 12.43 |

In every case RK at fast is 1.19 times RK at slow, because the drain of M6 sits at vdd less V_SG of the diode M7 and so moves with the supply and the PMOS threshold, while the drain of M4 sits at V_GS of M4. The longer channel of M4 and M6 did not change that ratio. The project row classab_rk_0 holds RK at fast to 0.82, so RK at slow can reach at most 0.689. The bound error falls to 5% only at RK of about 0.690 at slow (interpolated between the built core and the wider M7 and M9). The two rows therefore leave no window with this transconductor, and the wider M7 and M9, the nearest to both, miss classab_rk_0 at fast by 0.003. A fix needs the drain of M6 held at the drain voltage of M4 (a cascode or a replica of the output), which is a change of the architecture and was not made.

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

## 4 Decision

M6 stays at 2 of the 20 M4 fingers (R = 1/10). M7 and M9 use 0.7 um units for the rebound at fast (see "Rebound at the Fast Corner after the Cf Cut"), which also brings rk_500u at fast to 0.848. Meeting R = 1/9 needs the M6 drain to follow the output, which no fixed bias does.

# TIA Margin at 0.5 mA, Cold at the High Supply

## 1 Failure

The specification's supply and temperature ranges hold at every corner, but the locked corners put the high supply at 85 C, where the devices are slowest. Run at 1.32 V and -20 C, the TIA loop at 0.5 mA DC missed its 55 degrees. The figures below are from the extracted core of commit 9652e33 with the other blocks as schematics.

| Transistors, passives | Command | DC return ratio | Crossover | Margin at 0.5 mA |
|---|---|---|---|---|
| ff, bcs | `signoff sim signoff/ltia.toml loop --corner fast --at temp=-20` | 2.60 | 673 MHz | 48.21 deg |
| tt, typ | scratch copy of that run's deck at tt, typical passives | 2.48 | 612 MHz | 53.7 deg |

The same scratch deck over every supply (1.08, 1.20, 1.32 V) and temperature (-20, 27, 85 C) with tt, ss and ff transistors and their passives found the margin at 0.5 mA falling as the supply rises and the temperature falls (ff: 60.2 at 1.32 V and 85 C, 52.7 at 27 C, 57.0 at 1.20 V and -20 C). At 0 mA the least was 55.8 degrees (ff, 1.32 V, -20 C). The rows pm_tia_0_cold and pm_tia_500u_cold now take both margins at 1.32 V and -20 C with each corner's transistors and passives.

## 2 Cause

At 0.5 mA DC the conducting Rf clamp of each side carries about 0.35 mA and leaves about 140 Ohm across its Rf, so the feedback factor stays near one up to the pole of that resistance with the input capacitance, near 900 MHz. The return ratio is flat near its DC value to about 200 MHz and is set by the Rl clamps and the second stage, not by Rf. At 1.32 V the high side's M5 and M9 stay in saturation and keep that side's gain, while at 1.08 V they leave it. Cold devices have more transconductance, and a cold clamp has a higher knee, so the Rl clamps carry less and the return ratio rises. The crossover then climbs to where the higher poles have taken the phase.

## 3 Attempts

Each change below was run on a scratch copy of the loop deck of that signoff run, with the extracted core edited by hand (finger counts and MIM sizes changed, ideal resistors and capacitors added), at ff, 1.32 V and -20 C, and on scratch copies of the eye deck at typ and slow with the same core. None of these was drawn except the last two rows.

| Change | Margin at 0 mA (deg) | Margin at 0.5 mA (deg) | 1 mA eye at typ (% UI) | 1 mA eye at slow (% UI) |
|---|---|---|---|---|
| none | 55.8 | 48.2 | 18.88 | 40.85 |
| Rl clamps of 6 fingers (27u) | 55.9 | 56.1 | 19.58 | 43.28 |
| Rl clamps of 7 fingers | 55.9 | 64.2 | 20.24 | not run |
| Rf clamps of 24 fingers (120u) | 56.2 | 53.4 | 19.28 | not run |
| 0.4 kOhm in series with Cl | 60.5 | 52.3 | 19.65 | not run |
| 100 fF more across each Rl | 58.4 | 47.5 | not run | not run |
| 4 kOhm and 0.3 pF from xp to xn | 59.7 | 54.6 | 21.28 | not run |
| Cl 8u x 8u behind 1 kOhm, Cf 6.5u x 6.5u | 59.2 | 53.0 | 18.15 | 40.84 |
| same with Rl clamps of 6 fingers (drawn, commit 4ba592a) | 59.2 | 60.9 | 18.93 | 44.91 |
| Cl 8u x 8u behind 1.2 kOhm, Cf 6.5u x 6.5u, Rf clamps of 22 fingers (built) | 60.8 | 62.0 | 18.78 | 37.99 |

Every lever that lowers the return ratio at 0.5 mA alone slows the fall after a 1 mA run, and the 1 mA eye at typ had 1.1% of a unit interval to spare. Cl behind a series resistor is a Miller capacitance with a nulling zero near the crossover. It raises the margin at both currents, and with a smaller Cl and Cf it also shortens the fall, which pays for the lower return ratio. The first drawn fix took that ratio down with a sixth finger on each Rl clamp, which cost 4.1% of a unit interval at slow (clean-clone CI run of commit 4ba592a), where the row is already out of reach. Narrower Rf clamps do the same with less capacitance across Rf and a faster fall at every corner.

## 4 Fix

Each Rf clamp has 22 fingers (110u), each Cl is 8u x 8u in series with a 1.2 kOhm rppd (Rzp, Rzn, 1u x 4.4u) to the x node, and each Cf is 6.5u x 6.5u. The Rl clamps keep their five 4.5 um fingers. The scratch deck with the drawn core over the same grid of supplies, temperatures and transistors gave at least 59.9 degrees at 0 mA (ff, 1.32 V, 85 C) and 62.0 degrees at 0.5 mA (ff, 1.32 V, -20 C), and at 1.32 V and -20 C with crossed passives at least 60.2 and 63.0 ("LTIA Crossed Corners", section 4). The drawn and extracted core gave the figures below (`signoff sim signoff/ltia.toml loop eye overload ac --corner typ,slow,fast` and `eye --corner typ --samples 8` in the working tree after commit 4ba592a). The core's own sign-off passes.

| Figure | typ | slow | fast |
|---|---|---|---|
| TIA margin at 0 mA, worst comparator state (deg) | 62.05 | 64.83 | 59.88 |
| TIA margin at 0.5 mA (deg) | 93.41 | unbounded | 75.14 |
| same at 1.32 V and -20 C, 0 mA (deg) | 62.08 | 63.35 | 60.74 |
| same at 1.32 V and -20 C, 0.5 mA (deg) | 69.59 | 86.81 | 61.96 |
| 1 mA eye (% UI) | 18.71 | 37.48 | 15.20 |
| 1 mA eye over 8 samples at typ (% UI) | 18.51 to 19.03 | | |
| bandwidth (MHz) | 344.8 | 288.2 | 422.9 |

The 140 um Rf clamps had been chosen to keep the rebound after a 1 mA packet under the threshold at fast. With the nulling resistor the 110 um clamps leave it 9.4 mV under the threshold at fast, against 6.2 mV before (same eye run), and the 1.5 mA packet at fast no longer crosses the threshold more than once (15.6 %, overload bench, clean-clone CI run of commit 36fa8bd).

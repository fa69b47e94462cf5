# Distortion of the Unclamped Range Rungs

## 1 Failure

The range bench (schematic) gave 33.9% of a unit interval for the 100 uA packet at typ, and the 0.5 mA and 1 mA packets gave 21.3% and 18.4%. A shortened copy of the eye deck (seven ones, seven zeros, then 1010011000111, at 50 uA, 100 uA and 1 mA) gave the figures below for that design.

| Corner | 50 uA | 100 uA | 1 mA |
|---|---|---|---|
| typ | 26.5% | 33.9% | 18.4% |
| slow | 33.8% | 47.7% | 35.4% |
| fast | 21.1% | 23.6% | 15.1% |

## 2 Cause

Up to about 100 uA the output stays below the clamp knee (0.47 V differential at 100 uA), so each fall is the linear step response of the closed loop, and it must settle to 5% of the swing before it crosses +25 mV. The rise crosses within 0.4 ns. For a first-order response of time constant tau the pulse widens by about 2.9 tau at 100 uA and 2.0 tau at 50 uA, so 20% of a unit interval needs tau of 0.28 ns and 0.39 ns.

Three things slowed the fall. The capacitance across each Rf (Cf 123 fF and the clamp pair 99 fF) puts a closed-loop pole at Rf C = 0.61 ns. The loop's dominant pole is the input node, 1/(2 pi Rf C_in) near 44 MHz, and M1 (240u x 0.5u) is a large part of C_in. A step of 20 uA showed a tail of about 3.5% of the swing lasting 1 ns, which grew to 13% without Cl and vanished, with an undershoot of 14%, without Cf. At 100 uA that tail alone is 17 mV. Removing the Class AB devices, the input common-mode bypass capacitors or the DAC outputs did not change the tail.

## 3 Fix

M1 is 160u (ng=16) with Rs of 106 Ohm, so T stays near 10.5 at typ with a third less gate area. Cf is 86 fF and Cl 152 fF, which moves the capacitance across Rf to 185 fF (Rf C of 0.51 ns). The replica Mr1 follows M1 at a quarter (40u), and the bias cell's M1 replica MN13 is one eighth of M1. A sweep of Cf and Cl on the loop bench (M1 of 120u) showed that the margin falls under 55 degrees with Cf under about 40 fF, or with Cl under about 100 fF or over about 200 fF, so the loop rows bound the choice. The least Cf, 55 fF, failed at fast (see "Rebound at the Fast Corner after the Cf Cut"), and 86 fF is the value that holds the rebound there.

## 4 Result

The shortened deck gave the figures below for the final design (schematic). The range bench figures are in "ltia_core and ltia_cmfb", section 7.4.

| Corner | 50 uA | 100 uA | 1 mA |
|---|---|---|---|
| typ | 22.2% | 27.2% | 17.6% |
| slow | 26.7% | 33.9% | 33.4% |

The bandwidth at typ rose from 323 MHz to 388 MHz (ac bench). The 50 uA and 100 uA rungs still miss 20%, and section 7.4 of the core note gives what remains.

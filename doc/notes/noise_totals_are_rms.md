# Input noise read a thousand times too high

## 1 Failure

The first run of the noise bench on the whole macro printed 261 uA rms of input noise, against about 63 nA from the core's own bench.

## 2 Cause

The bench took the square root of inoise_total. In ngspice the totals of the noise2 plot are already rms values, which a run on a 1 kOhm resistor over 1 Hz to 1 MHz confirmed (4.07 uV, the value of sqrt(4kTRB)).

## 3 Fix

noise.sp and range.sp use inoise_total and onoise_total as they are. The noise bench then printed 68.3 nA at the typical corner.

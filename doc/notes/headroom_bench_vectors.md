# Headroom Figures Lost After the Burst Transient

## 1 Failure

The headroom bench gained a 1 mA burst transient after its DC sweep. Its first run (signoff sim, headroom bench, slow corner, schematic) printed no margins. ngspice reported that m4_margin_mv, m5_margin_mv and the other DC figures did not exist.

## 2 Cause

The figures were echoed after the transient. A tran makes a new plot current, and the vectors computed in the DC plot are no longer in scope.

## 3 Fix

The DC figures are echoed right after the sweep, before the transient runs. The deck now stops with an error when the sweep ends before its 151 steps, when the transient ends early, or when a measure of the M4 current leaves its starting value of -1. The next run at the slow corner printed every figure, with id4_min_ua at 8.25 for the design of that date.

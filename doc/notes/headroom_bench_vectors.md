# Headroom Figures Lost After the Burst Transient

## 1 Failure

The headroom bench gained a 1 mA burst transient after its DC sweep. Its first run (signoff sim, headroom bench, slow corner, schematic) printed no margins. ngspice reported that m4_margin_mv, m5_margin_mv and the other DC figures did not exist.

## 2 Cause

The figures were echoed after the transient. A tran makes a new plot current, and the vectors computed in the DC plot are no longer in scope.

## 3 Fix

The DC figures are echoed right after the sweep, before the transient runs. The deck now stops with an error when the sweep ends before its 151 steps, when the transient ends early, or when a measure of the M4 current leaves its starting value of -1. The next run at the slow corner printed every figure, with id4_min_ua at 8.25 for the design of that date.

A scratch copy of the deck with the window of one minimum moved past the end of the transient (130 to 140 ns) showed that ngspice returns 0 for a min over an empty window instead of failing. I_D4 is never exactly 0, so the deck now takes 0 as a failed measure as well, and the same copy then stopped with exit code 1 and "a least M4 current of the burst was not found".

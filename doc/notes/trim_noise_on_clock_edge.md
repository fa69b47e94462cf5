# Trim transient stopped at the first clock edge

## 1 Failure

With the seeded noise source in the trim bench, every run stopped at 10 ns with "Timestep too small ... trouble with node vlogic#branch", the instant of the first rising clock edge. The same deck without the noise source ran to the end.

## 2 Cause

The noise source steps every 0.5 ns from time zero, so one of its steps fell on every clock edge. The step, the clock edge and the co-simulation event at one instant left the solver without a usable time step.

## 3 Fix

The noise steps start 0.13 ns after time zero (benches/trim.sp), off the 10 ns clock grid. The deck then ran through the search at the typical corner with the noise applied.

The noise source of the present deck holds each value for a whole clock period and steps 2.13 ns after each rising clk edge, 7.87 ns before the strobe, so it keeps clear of the clock grid in the same way ("ltia_trim Pin Timing and Search Cadence", section 9).

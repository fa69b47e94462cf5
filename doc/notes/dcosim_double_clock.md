# d_cosim clocked twice on each rising edge

## 1 Failure

In the first logic run under ngspice, the trim search ended after 7 cycles instead of 16 and left a wrong code. Printing the RTL state from inside Icarus showed two rising clock edges for every rising edge of the bench clock.

## 2 Cause

The input adc_bridge had two thresholds (0.4 and 0.6 of the supply). A clock edge passed through the unknown state between them, and Verilog treats both 0 to x and x to 1 as a posedge.

## 3 Fix

The input bridge now has one threshold at half the supply (benches/parts/trim_logic.sp), so a pin goes straight from 0 to 1. The channel, power and trim benches and a plain ngspice run of the search then ended after 16 cycles with the code that Icarus gives on its own.

# d_cosim cannot start a second analysis

## 1 Failure

The trim bench first ran .noise to size its injected input noise, then the transient search in the same ngspice session. The co-simulation reported "mismatched XSPICE/co-simulator input counts: 11/0" and the search never started. With `reset` between the analyses the message was the same, and some runs hung.

## 2 Cause

The Icarus process behind d_cosim is started once, for the first analysis that evaluates the digital part, and a second analysis finds it gone.

## 3 Fix

The trim bench is a command bench (benches/trim_search.py). It runs benches/noise.sp and then benches/trim.sp with the noise gain that the first run gives, both through the corner header and cells that signoff supplies, so each ngspice session has one analysis with the logic in it.

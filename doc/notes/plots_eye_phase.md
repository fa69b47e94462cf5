# Eye Plot Drawn as Single Points

## 1 Failure

The first doc/plots/ltia_eye_1ma.png from `make plots` showed a single point instead of the traces of the eye.

## 2 Cause

tools/plots.py started a new trace whenever the phase within two unit intervals fell below the last point of the trace. It compared the phase in seconds with the stored point in nanoseconds, so every sample started a trace of its own.

## 3 Fix

The comparison is made in nanoseconds. The same `make plots` run then gave the picture in the datasheet.

# Time step of the eye transients

## 1 Finding

The eye benches first ran with a largest time step of 20 ps. The 1 mA eye bench at the typical corner took 87 s.

## 2 Check

The same deck with a largest step of 50 ps took 42 s and gave the same figures within the measurement's resolution: a run distortion of 32.10% against 32.14% of a unit interval, the same delay within 25 ps, and the same counts of unmatched edges (31) and extra crossings (93).

## 3 Change

The eye, overload, range and channel benches use a largest step of 50 ps. The solver still shortens its step on every edge.

The channel bench has since moved to 200 ps, and "Run Time of the Transient Benches" gives the evidence.

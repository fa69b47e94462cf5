# Rebound lost when it crossed the threshold

## 1 Failure

The first version of the rebound figure in tools/eye.py took each run of zeros between its matched falling and rising crossings. A rebound that crossed the threshold adds a second crossing near the falling edge, so that edge was no longer matched, the run was skipped, and the packet reported no rebound at all. It was shown by tests/test_eye.py (test_rebound_over_the_threshold_is_an_extra_crossing, rebound of +35 mV gave None).

## 2 Fix

A run of zeros now starts at the first falling crossing near its aligned edge and ends at the last rising crossing near the next one, so a rebound over the threshold stays inside the run and is reported (+10 mV against the threshold in that test).

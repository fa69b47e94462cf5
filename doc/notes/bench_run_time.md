# Run Time of the Transient Benches

## 1 Cost of a Time Point

The transient benches spend almost all of their CPU time evaluating the device models. A plain ngspice copy of the range deck (600 ns of the ladder at typ, extracted core) accepted 12,405 time points in 61.2 s, of which 52.7 s was the matrix load and 4.7 s the factor and solve. Each point took two Newton iterations and none was rejected, so the run time follows the number of points, and that number follows the largest time step wherever it is the limit. A faster matrix solver cannot help much, and fewer points is the only lever.

## 2 Changes

The benches below were changed. Every other bench, the limits and the sign-off configuration are as they were.

| Bench | Before | After |
|---|---|---|
| comp | ramp of 1 us each way (0.12 mV between strobes) | ramp of 0.4 us each way (0.3 mV between strobes) |
| decision | trip search of 13 halvings at 50 ps, timed runs at 20 ps | 10 halvings at 100 ps, timed runs at 50 ps |
| channel | largest step 50 ps | largest step 200 ps |
| power | largest step 50 ps (the default of tstep) | largest step 100 ps |

The offset of the comp bench is the mean of two flip points, each found at a strobe. It therefore falls on a grid of half the input step between strobes, 0.15 mV against 0.06 mV before, which adds about 45 uV rms of rounding to each sample. The trip search of the decision bench now ends within about 4 uV of the trip point, which moves the decision time at 0.1 mV by about 0.1%.

## 3 Figures Before and After

All runs were made with `signoff sim signoff/ltia.toml BENCH --corner CORNER --out RUN_FOLDER`, with `-j 1` where a bench has more than one run, and take ltia_core from its extraction (the default of signoff sim), with the other cells as schematics. The runs before were made at commit 0760b52, the runs after at the commits named with each table. CPU time is the user time of the whole signoff command. The machine ran other work at the same time (load average 6 to 12 on 8 cores), which raises the CPU time of every run by an amount that differs from run to run, so the CPU figures compare only roughly.

The comparator offset bench gave the figures below at typ with 24 mismatch samples (`--samples 24`, after at commit 5f2985a).

| Figure | Before | After |
|---|---|---|
| offset sigma (mV) | 0.5575 | 0.5585 |
| largest change of one sample's offset (mV) | | 0.089 |
| rms change of the sample offsets (mV) | | 0.054 |
| CPU time of the 24 runs (s) | 1085 | 516 |

The decision bench gave the figures below at typ with 6 mismatch samples at both ends of the common-mode range (`--samples 6`, 16 runs, after at commit 5f2985a).

| Figure | Before | After |
|---|---|---|
| comparator_decision, largest of 3 (ns) | 4.9033 | 4.8999 |
| comparator_decision_mismatch, largest of 12 (ns) | 4.9906 | 4.9863 |
| largest change of one run's decision_ns | | -0.55% |
| comparator_load_skew (mV) | 0.1763 | 0.1758 |
| largest change of one run's trip point (mV) | | 0.004 |
| CPU time of the 16 runs (s) | 596 | 333 |

At slow, where the decision is slowest (`--samples 0`, 4 runs, after at commit 6e8939a), comparator_decision went from 7.2901 to 7.2879 ns and comparator_load_skew from 0.1646 to 0.1680 mV, with 150 s and 75 s of CPU. The trip point moved by less than the search's 4 uV.

The channel bench gave the figures below (after at commit 6e8939a, largest step 200 ps). The strong packet has its largest distortion at slow and its highest zero closest to the threshold at fast.

| Figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| trim_code | 36 | 36 | 36 | 36 | 37 | 37 |
| search_ns | 610.18 | 610.18 | 610.23 | 610.23 | 610.15 | 610.15 |
| dac_step_mv | 1.0090 | 1.0090 | 1.1327 | 1.1327 | 0.8452 | 0.8452 |
| trim_residual_mv | 0.4678 | 0.4678 | 0.4634 | 0.4634 | 0.2241 | 0.2242 |
| trim_residual_steps | 0.4636 | 0.4636 | 0.4091 | 0.4091 | 0.2652 | 0.2652 |
| bit_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| distortion, first 10 uA packet (% UI) | 0.482 | 0.532 | 3.158 | 3.198 | 3.389 | 3.440 |
| distortion, 1 mA packet (% UI) | 19.704 | 19.714 | 39.774 | 39.655 | 15.672 | 15.669 |
| distortion, last 10 uA packet (% UI) | 0.482 | 0.532 | 3.248 | 3.263 | 3.479 | 3.484 |
| highest zero, 1 mA packet (mV) | -15.15 | -14.73 | -13.76 | -13.43 | -3.78 | -3.54 |
| CPU time (s) | 895 | 454 | 941 | 452 | 934 | 547 |

A run at typ with a largest step of 100 ps (commit 659c123) gave the same code and residual, 0.494% and 19.712% for the packets and 633 s of CPU. Beyond 100 ps the solver limits the step by its own error estimate over much of the run, so 200 ps saves less again. A plain ngspice copy of the bench's run.sp at typ accepted 46,678 points and rejected 8,305.

The model bench reads the decision times of decision.sp for its comparator law. At typ (after at commit b28b328) its comparator delay went from 3.1598 to 3.1529 ns, its time constant from 0.09939 to 0.09819 ns and its offset from -0.5 to -3.9 uV, while model_bandwidth (3.685%) and model_classab_bound (0.631%) did not move. The runs took 75 s and 60 s of CPU.

The power bench gave the figures below at typ (after at commit 6e8939a).

| Figure | Before | After |
|---|---|---|
| quiescent_mw | 5.99543 | 5.99543 |
| search_done_ns | 710.228 | 710.225 |
| CPU time (s) | 194 | 162 |

## 4 Range Bench

The range bench was not changed. Its ladder of ten PRBS7 packets spends 93% of its 5.45 us in measured packets, so shorter gaps could save only a few percent, and every rung's distortion is reported. A larger step moves the rungs that cross the threshold in their slow linear tail. A plain ngspice copy of the typ deck with a largest step of 100 ps (tran only) gave the figures below against the range bench at 50 ps (`signoff sim signoff/ltia.toml range --corner typ`, commit 0760b52, 665 s of CPU).

| Rung | 10 uA | 20 uA | 50 uA | 100 uA | 200 uA | 0.5 mA | 1 mA | 1.5 mA | 2 mA | 3 mA |
|---|---|---|---|---|---|---|---|---|---|---|
| 50 ps (% UI) | 0.526 | 13.311 | 25.964 | 33.299 | 29.308 | 21.683 | 19.719 | 20.221 | 21.975 | 25.407 |
| 100 ps (% UI) | 0.536 | 13.313 | 25.593 | 32.188 | 28.699 | 21.584 | 19.689 | 20.195 | 21.970 | 25.343 |

The 100 uA rung moved by 1.1% of a unit interval and the levels at the bit centres of the strong rungs by up to 3.8 mV, which is more than numerical noise, so the range bench keeps 50 ps. The copy took 66,548 time points against about 109,000. The option maxord=3 gave the same figures to the last digit at 100 ps, and a tighter trtol of 1 at 100 ps was slower than the bench at 50 ps. A copy with only the 50, 100 and 200 uA rungs gave the same figures as the full ladder, so each rung is settled before the next begins.

## 5 Range Ladder to 1.5 mA

The clean-clone CI run of commit cb8050e took 210 CPU minutes, over the 200 aimed at. The range ladder now stops at 1.5 mA, the peak of the stretch row on distortion, and its run at 4.37 us is about 20% shorter. The dynamic range is the largest peak that meets the distortion limit with every weaker one, so the figure is now capped at 1.5 mA over the input noise (about 89 dB against the 74 dB of its row). The 2 mA and 3 mA rungs are no longer run in CI.

## 6 Eye at 100 ps

The eye bench was run with a largest step of 100 ps in the working tree of commit 1ef85aa (`signoff sim signoff/ltia.toml eye --corner typ,slow,fast --samples 0` and `--corner typ --samples 8`) and compared with the same design in that CI run at 50 ps. The results are given below. The typical figures and the mismatch samples moved by less than 0.04% of a unit interval, but the slow corner moved by 1.35% and the zero level at fast came 3.4 mV closer to the threshold, where the rebound margin matters. The eye keeps 50 ps. A run took about 40 s against 68 s.

| Figure | 50 ps | 100 ps |
|---|---|---|
| 1 mA distortion at typ (% UI) | 18.881 | 18.915 |
| 1 mA distortion at slow (% UI) | 40.848 | 39.495 |
| 1 mA distortion at fast (% UI) | 14.982 | 15.004 |
| highest zero at fast (mV from the threshold) | -6.26 | -2.88 |
| 8 mismatch samples at typ (% UI) | 18.691 to 19.219 | 18.723 to 19.208 |

## 7 Trim Searches at reltol 1e-3

The trim search decks (trim, trimshift and trimshift_mismatch) take reltol = 1e-3 in place of the project's 1e-4. A plain ngspice copy of the sample 1 search of that CI run took 55 s of CPU against 93 s, with the same code and offsets within 1 uV. The benches were then run with the change (`signoff sim signoff/ltia.toml trim trimshift trimshift_mismatch --corner typ,slow,fast --samples 0`, `trim --corner typ --samples 24` and `trimshift_mismatch --corner typ --samples 6`, working tree of commit 1ef85aa) and compared row by row with the CI run. Every figure of the trim and trimshift rows agreed within 13 uV (or 13e-6 steps). Of the twelve searches of trimshift_mismatch, eleven ended at the same code. The -4 uA search of sample 2 ended at code 11 instead of 12, which took its figure from 0.145 to 1.145 steps (1.025 steps for the +4 uA search before and after). In that sample the comparator trips near +1 mV, so code 12 was decided at its trip point, where the injected noise decides as much as the solver. The row's worst figure therefore moved from 1.090 steps (sample 5) to 1.145 steps (sample 2), and the row stays missed with three of six samples over one step.

## 8 Not Run

The eye and overload benches keep 50 ps and were not run. The comparator offset bench has mismatch rows at typ only and was not run at slow or fast, and the decision bench was not run at fast. The full CI run was not made.

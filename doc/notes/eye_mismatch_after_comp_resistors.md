# 1 mA Eye over Mismatch after the Comparator's Series Resistors

## 1 Failure

The row pwd_1ma_mismatch (1 mA PRBS7 distortion within 20% of a unit interval in each of eight mismatch samples at typ) was met at 19.89% worst in the run of commit ebdbfd7. In the clean-clone CI run of commit cdf4c9d it gave 19.38 to 20.13%, with sample 4 over the limit, and the nominal eye at typ moved from 19.60 to 19.72%. Every figure in this note is on the extracted core built by `make all`, and every eye figure over mismatch comes from `signoff sim signoff/ltia.toml eye --corner typ --samples 8 -j 2 --out FOLDER`.

## 2 Cause

### 2.1 What sets the figure

At commit 0760b52 every rising edge of the packet crosses the +25 mV threshold 0.30 ns after its photocurrent edge and every falling edge 1.09 ns after it, whatever the length of the run before it. The figure is that difference (0.79 ns of the 4 ns unit interval), so it is the time the second stage takes to leave limiting. When the photocurrent stops, the inputs, wound up by 0.18 V during the one, swing back through Cf and the conducting Rf clamps, and the output first rises by a further 87 mV before it falls through the threshold.

### 2.2 Each change apart

Four changes between the two runs reach the eye bench: the comparator's series resistors (commit 29d72d1), the 64-unit DAC gate diode (8be74c1), the vb2_trim port of the core with its own metal5 trunk (a560f79), and the DAC's centring unit (7c94ca6), which is parked on vdd while comp_en is low. Each was reverted apart in a scratch copy of commit 0760b52 by applying the design part of that commit's diff in reverse (for a560f79 all but the loop bench). The netlists of the copy were then rebuilt (`make all` where the core changed, `make netlists` otherwise) and the eye bench was run in it. The results are given below.

| Design | Nominal (%) | Eight samples (%) | Worst |
|---|---|---|---|
| 0760b52 as committed | 19.719 | 19.379 to 20.129 | sample 4 |
| series resistors reverted | 19.643 | 19.293 to 20.054 | sample 4 |
| DAC gate diode reverted | 19.718 | 19.379 to 20.128 | sample 4 |
| vb2_trim port reverted | 19.706 | 19.433 to 19.967 | sample 4 |
| centring unit reverted | 19.714 | not run | |
| 0760b52, device lines of the extracted core in the order of the core without vb2_trim | 19.719 | 19.446 to 19.979 | sample 4 |

The series resistors add 0.076% to the nominal and 0.074 to 0.086% to every sample, so they act as a load only. The DAC gate diode changes no figure by more than 0.001%, and the centring unit moves the nominal by 0.005% (its samples were not run). Together the four changes account for 0.095% of the 0.12% move of the nominal.

The vb2_trim port adds only 0.013% to the nominal, yet it moves single samples by -0.22 to +0.16%. The order in which Magic lists the devices of the drawn core depends on the geometry, and with the new track, which made the block 2.2 um taller, every device is listed in another order. ngspice draws the mismatch of each device in netlist order, so the same eight seeds put other deviations on other devices. The samples of the CI run are a new draw, not the old samples made worse. The last line of the table shows it: the present core with its device lines put back in the earlier order gives the samples of the core without vb2_trim plus 0.012 to 0.013%, and meets the row.

The design therefore met the row before because of the draw. With the series resistors it sits 0.28% under the limit, and its eight samples spread with a sigma of 0.26%, which puts about one sample in seven over 20% if the spread is normal. No single device carries the spread. In 80 ns copies of the nominal deck (plain ngspice), a one-sigma threshold shift of M1, M4, M6, M7, an Rf or Rl clamp, the vcmref replica or a CMFB input device moved the figure by 0.055% at most, and the output offset at code 32 moves it by about 0.08% per mV. The row needs margin in the recovery itself rather than a better draw.

## 3 Fix

The Rl clamps are narrower and the Rf clamps wider, with 0.25 um channels as before. The sizes are given below.

| Device | Before | Now |
|---|---|---|
| Rl clamps (Mclp1, Mclp2, Mcln1, Mcln2) | 25u, five 5u fingers | 22.5u, five 4.5u fingers |
| Rf clamps (Mcfp1, Mcfp2, Mcfn1, Mcfn2) | 120u, 24 fingers | 140u, 28 fingers |

With narrower Rl clamps the second stage keeps more of its gain while it leaves limiting, and the output falls sooner once the x nodes swing back. Alone they raise the rebound after a strong run at the fast corner and the loop gain at 0.5 mA. The wider Rf clamps limit the output with less wind-up of the inputs and hold the rebound down. At typ the falling edge now crosses the threshold 1.060 ns after its photocurrent edge (1.088 ns before) and the rising edge 0.305 ns after it (0.300 ns before).

The candidates that were run are listed below, with the 1 mA figure at typ and fast (the largest rebound against the threshold in brackets) and the TIA margin at 0.5 mA at fast.

| Rf clamps, Rl clamps | Run on | Eye typ (%) | Eye fast (%) | pm_tia_500u at fast (deg) |
|---|---|---|---|---|
| 120u, 25u | 0760b52 | 19.719 | 15.704 (-1.77 mV) | 74.67 (fce0781) |
| 120u, 20u | fb04119 | 18.874 | 100, three extra crossings (+0.53 mV) | 61.49 |
| 140u, 20u | aba54d8 | 18.584 | 14.695 (-4.16 mV), edited netlist | 55.73 |
| 130u, 20u | edited netlist | 18.750 | 14.897 (-3.65 mV) | 58.45 |
| 120u, 22.5u | 4235ec4 | 19.198 | 15.315 (-0.31 mV) | 66.60 |
| 140u, 22.5u (built) | 2ce69f5 | 18.881 | 14.982 (-6.22 mV) | 60.20 |

The figures of commits come from `signoff sim` at that commit (for 0760b52 at fast in a copy whose extracted device lines were re-ordered, which a run without mismatch does not see), with `--corner fast --samples 0` for the fast eye and `signoff sim signoff/ltia.toml loop --corner typ,slow,fast` for the margin. The edited netlists are the extracted core of a neighbouring commit with the m of the clamp lines changed, run by plain ngspice copies of the signoff eye deck, and for the loop by `signoff sim signoff/ltia.toml loop --corner fast -j 1` in a scratch copy whose core schematic netlist was changed alike. They are screening figures only. The built sizes keep 0.78% under the limit in every sample and 5 degrees above the margin limit at 0.5 mA. Rl clamps of 22.5u with the Rf clamps unchanged (commit 4235ec4, reverted by 77a5121) cost no bandwidth and gave eight samples of 19.067 to 19.472%, but their rebound at fast stops 0.31 mV under the threshold, against 1.77 mV before, and a rebound 0.31 mV higher would add crossings there and give the row pwd_1ma_typ_fast 100%. Every later commit up to 9652e33 keeps the design of 2ce69f5. The Rf clamps, Cf and Cl changed after it ("TIA Margin at 0.5 mA, Cold at the High Supply").

## 4 Results

The rows that the clamps bear on were run at commit 2ce69f5 on the extracted core. They are given below beside those of the same design before the fix (the CI run of commit fce0781, whose design equals that of 0760b52, where 0760b52 itself was not run). The commands are `signoff sim signoff/ltia.toml BENCH --corner CORNERS -j 2 --out FOLDER` with the benches and corners of the last column.

| Row | Limit | Before | 2ce69f5 | Benches, corners |
|---|---|---|---|---|
| pwd_1ma_mismatch, eight samples at typ (%) | at most 20 | 19.379 to 20.129 | 18.691 to 19.219 | eye, typ, --samples 8 |
| pwd_1ma_typ_fast, typ and fast (%) | at most 20 | 19.719, 15.704 | 18.881, 14.982 | eye, typ and fast |
| pm_tia_0, comparator disabled, typ, slow, fast (deg) | at least 55 | 56.9, 58.1, 56.3 | 56.84, 57.83, 56.58 | loop, typ,slow,fast |
| pm_tia_0, comparator in reset (deg) | at least 55 | 59.5, 60.4, 58.9 | 59.83, 60.36, 59.64 | the same |
| pm_tia_500u (deg) | at least 55 | 92.5, unbounded, 74.7 | 74.25, unbounded, 60.20 | the same |
| pm_cm_0, pm_cm_500u, pm_trim_0 at their worst corner (deg) | at least 55 | 79.7, 86.6, 94.0 | 79.63, 86.06, 94.00 | the same |
| transimpedance (kOhm) | 4.0 to 6.0 | 5.00, 5.52, 4.42 | 4.998, 5.523, 4.407 | tz ac noise classab, typ,slow,fast, --samples 0 |
| bandwidth (MHz) | at least 180 | 330, 271, 406 | 279.0, 233.4, 364.3 | the same |
| noise (nA rms) | at most 250 | 52.9, 46.9, 60.1 | 53.6, 47.5, 60.8 | the same |
| classab_rk_0 | at most 0.82 | 0.751, 0.682, 0.814 | 0.751, 0.682, 0.814 | the same |
| classab_rk_500u (pending) | at most 0.82 | 0.783, 0.640, 0.925 | 0.784, 0.640, 0.922 | the same |
| power at typ (mW) | at most 7.5 | 6.00 | 5.995 | power, typ |

The drawn core passes its own sign-off at 2ce69f5 (`signoff run signoff/ltia_core.toml -j 2`): DRC, LVS with 51 devices and 14 ports matched, core_bandwidth of 279.1, 233.5 and 364.6 MHz at typ, slow and fast, and the planted fault m1p_gate_on_inn caught. Its lock check fails on signoff/ltia.limits.toml, the locked limits copied without their out_of_reach records, as it does at 0760b52. `make antenna` finds no violation, `make test` passes, and the block keeps its 20,218 um2.

A second draw of eight samples (`--seed 2`, the same command otherwise) gave 18.660 to 18.951%, so over sixteen samples the figure stays between 18.66 and 19.22% and the margin does not rest on one draw.

## 5 Costs and Not Run

The bandwidth falls by 10 to 15%, nearly all of it from the capacitance of the wider Rf clamps across Rf (the Rl clamps of 20u alone gave a core_bandwidth of 269.1 MHz at slow, at commit fb04119). The TIA margin at 0.5 mA at fast falls from 74.7 to 60.2 degrees, because the narrower Rl clamps let the loop keep more gain there (DC return ratio 2.13 against 1.77).

The range bench shows the larger cost. It was run by `signoff sim signoff/ltia.toml overload range --corner typ,fast --samples 0 -j 2` at 2ce69f5 and in a copy of 0760b52, and its rungs are given below in % of a unit interval.

| Peak | typ, 0760b52 | typ, 2ce69f5 | fast, 0760b52 | fast, 2ce69f5 |
|---|---|---|---|---|
| 50 uA | 25.96 | 30.56 | 20.86 | 22.33 |
| 100 uA | 33.30 | 47.38 | 23.35 | 24.75 |
| 200 uA | 29.31 | 51.76 | 21.35 | 21.81 |
| 0.5 mA | 21.68 | 21.57 | 17.20 | 16.76 |
| 1 mA | 19.72 | 18.88 | 15.70 | 14.98 |
| 1.5 mA | 20.22 | 19.16 | 100 | 100 |
| 3 mA | 25.41 | 20.50 | 100 | 34.90 |

The rungs of 100 and 200 uA at typ, where the wider Rf clamps begin to conduct, lose 14 and 22% of a unit interval. These rungs already miss (signoff/pending, range_ladder), and the fix makes that miss larger. The strong rungs improve, the 1.5 mA stretch row is met at typ (19.16%), and the dynamic range moves from 51.55 to 51.44 dB at typ.

With the Rf clamps unchanged (commit 4235ec4) the rungs at typ stay where they were, at 26.02, 33.57 and 29.17% for 50, 100 and 200 uA (`signoff sim signoff/ltia.toml range --corner typ --samples 0 -j 1`), so the whole loss comes from the wider Rf clamps. The built design holds the 1 mA rows with margin at the cost of these rungs and of 10 to 15% of bandwidth. The design of 4235ec4 keeps both but leaves the rebound at fast 0.31 mV under the threshold. The choice between them needs a review.

The following were not run on the fixed core: the eye and loop benches on the core's schematic, mismatch on the loop and Class AB benches, the headroom, start-up, channel, trim, model and comparator benches, the slow corner of the eye, and the crossed corners. ltia_comp and ltia_bias are unchanged.

Any edit of the drawn core can re-order its extracted devices and so re-draw the fixed mismatch samples of every row that has them, as the fix itself did (its worst sample is sample 2). Figures over mismatch from two layouts are therefore comparable only as spreads, not sample by sample.

# Comparator Load on the TIA Loop

## 1 Failure

During the trim search the TIA runs at 0 mA with comp_en high, so the comparator's input pair hangs on outp and outn through the transmission gates. The loop bench used to measure the TIA loop only with comp_en low. With comp_en high and comp_clk low (comparator in reset) the TIA margin at 0 mA was below the 55 degrees of the specification at typ and fast.

| Corner | comp_en low | comp_en high, comp_clk low | Run |
|---|---|---|---|
| typ | 57.00 deg at 404 MHz | 50.46 deg at 366 MHz | copy of the loop deck, plain ngspice |
| slow | 58.15 deg at 426 MHz | 56.46 deg at 385 MHz | copy of the loop deck, plain ngspice |
| fast | 56.43 deg at 365 MHz | 48.05 deg at 334 MHz | `signoff sim signoff/ltia.toml loop --corner fast`, commit f7604ff |

All figures are from the extracted core with the schematics of the other blocks. The copies of the loop deck were taken from the signoff run folders of commit f7604ff (run.sp and cells.spice) and run in a scratch folder.

## 2 Cause

In reset the pair's gates carry about 0.64 pF a side (section 5 of "ltia_comp"), reached through the on-resistance of the transmission gates. That resistance is near 1 kOhm, so the pole of the gate resistance and the pair capacitance sits close to the loop's crossover, where the load adds the most phase lag to the second stage. Narrowing the gates for the rebound at fast ("Comparator Load and the Rebound at Fast") moved that pole down towards the crossover.

## 3 Fix

An rppd of 2 kOhm (2 um by 16 um) is placed in series with each comparator input, ahead of the transmission gates. Above about 100 MHz the branch looks like the resistor, so the pair's capacitance is hidden at the crossover and the resistor damps the second stage a little. The gates' junctions are hidden too, so the load with comp_en low does not grow. The reset state's time constant rises to about 2 ns, which leaves five time constants in the 10 ns between a code change and the strobe.

Scratch runs at fast with 1 kOhm (1 um by 4 um) gave 57.2 degrees in reset, and 2 kOhm at 1 um or 2 um width gave 58.9 degrees, so the wider resistor was kept for its matching. The figures of the final design are given below, each from `signoff sim signoff/ltia.toml loop --corner CORNER` at commit 29d72d1 on the extracted core.

| Corner | comp_en low | comp_en high, comp_clk low | pm_tia_0_deg |
|---|---|---|---|
| typ | 56.92 deg at 403 MHz | 59.49 deg at 377 MHz | 56.92 |
| slow | 58.11 deg at 424 MHz | 60.36 deg at 405 MHz | 58.11 |
| fast | 56.32 deg at 364 MHz | 58.85 deg at 336 MHz | 56.32 |

The 1 mA eye at fast gave 15.69% with no extra crossing, and the largest rebound stayed 1.96 mV under the threshold, against 2.81 mV with the gates alone ("Comparator Load and the Rebound at Fast"). Over 8 mismatch samples at fast it stayed 0.31 to 5.18 mV under the threshold, with no extra crossing (`signoff sim signoff/ltia.toml eye --corner fast`, commit 29d72d1, extracted core). The sample 0.31 mV under the threshold leaves little room for more load on outp and outn.

## 4 Evaluating Comparator

While comp_clk is high the latch holds a decision and the pair sits in triode with about 2 pF on each gate. Gmin stepping ends on the symmetric, undecided solution at every corner, a nodeset is dropped by the stepping, Newton alone fails at typ and slow, and a current drawn out of lp decides the latch at some corners and not at others. Copies of the loop deck on the design before the fix, where a decided latch was reached by one of these, gave 55.76 degrees at typ, 62.43 at slow and 50.02 at fast.

ngspice's transient operating point (optran) reaches the decided latch at every corner. A 3 us transient with the supply ramped over 100 ns ends with the latch at the rails, because the TIA's own offset at code 32 tips it. AC runs directly after such an operating point came out wrong (no loop found at typ with the comparator in reset, where the ordinary operating point gives 59.49 degrees, and the node voltages of both points agree to 10 nV). The loop deck therefore takes the evaluating state's AC runs from a second 3 us transient operating point without the ramp. Run in the reset state in a plain ngspice copy of the loop deck at typ, this gives 59.49 degrees, as the ordinary operating point does. A second transient of 200 ns instead gave -180 degrees at typ and 120.8 at fast, and left the latch at 0.60 of the supply at slow (`signoff sim signoff/ltia.toml loop` in a working copy of commit 1ef85aa with that change), so each AC run's operating point settles again from the start rather than from the first one. The deck prints the latch's output difference over the supply as evaluating_latch_ratio, and the row comparator_evaluating_decided holds it at 0.8 or more, so a margin taken on an undecided latch fails a row. The first version of the deck stopped with an error there instead, which voided the whole loop bench under the planted fault cmfb_inputs_swapped (the latch did not decide at slow with the output common mode at 0.17 V), so that fault went uncaught (clean-clone CI run of commit cb8050e).

The results of the final design are given below (`signoff sim signoff/ltia.toml loop --corner typ,slow,fast` at commit 8695a50, extracted core). The evaluating comparator costs the loop less than the reset state, because the series resistor hides the larger gate capacitance. The row pm_tia_0 takes the worst of the three states, which is the disabled comparator at every corner.

| Corner | Latch difference (V) | Output common mode (V) | Disabled (deg) | Reset (deg) | Evaluating (deg) |
|---|---|---|---|---|---|
| typ | 1.200 | 0.549 | 56.92 | 59.49 | 60.77 at 376 MHz |
| slow | 1.080 | 0.609 | 58.11 | 60.36 | 60.98 at 405 MHz |
| fast | 1.319 | 0.487 | 56.32 | 58.85 | 60.82 at 334 MHz |

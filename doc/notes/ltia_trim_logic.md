# ltia_trim Pin Timing and Search Cadence

## 1 Design

ltia_trim is a successive-approximation search over the 6-bit DAC code. It starts at code 32, tests bits 5 to 2 with one comparator strobe each and bits 1 and 0 with the majority of five strobes each, and raises trim_done after bit 0. The code is updated on a rising clk edge, and the comparator is strobed on the falling edge half a period later, so the front end settles for 10 ns before every strobe.

The first cycle of a search has no strobe, so code 32 is strobed 30 ns after comp_en rises. comp_en connects the comparator's parked gates to outp and outn and switches on the centring unit, and the output takes several nanoseconds to settle from both (note "First Strobe of the Trim Search").

Each strobe is followed by a clock cycle without one, and comp_out is read at the rising edge that ends that cycle. The comparator's latch holds its decision until the next strobe, so the value read always belongs to the strobe taken at the code under test. comp_clk is clk inverted and gated by two registers that change only while clk is high, so it cannot glitch.

The three control pins are asynchronous to clk. trim_load passes a two-flop synchroniser, and trim_in passes a second pair of flops on the same edges. trim_start sets a flop asynchronously, whose output passes a two-flop synchroniser and is cleared on clk once the synchroniser has seen it, so a pulse much shorter than a clock period is kept. A search starts on the rising edge of the synchronised level, as before.

## 2 Pin Timing

The timing that the pins must meet is given in the following table. Cycles are periods of clk (20 ns at 50 MHz).

| Pin | Requirement | Reason |
|---|---|---|
| trim_start | high for at least 1 ns | minimum pulse width of the capture flop's asynchronous pin, 0.85 ns at a 0.5 ns edge (sg13g2_dfrbp_1 RESET_B, slow library at 1.08 V and 125 C) |
| trim_start | rising edges at least 4 cycles apart | the capture flop is cleared two to three cycles after it is set |
| trim_in | stable from 1 cycle before trim_load falls (setup) | the held code is trim_in at the last edge that saw trim_load high |
| trim_in | stable until 1 cycle after trim_load falls (hold) | a fall inside the flop's aperture can be seen one edge late |
| comp_out | settled within 29.6 ns of the strobe, held until the next strobe | read 30 ns after the falling clk edge, less the 0.4 ns of the comp_clk driver |

The comparator_decision row holds the decision to 8 ns, which leaves 21.6 ns before the read. The comparator's reset edge comes 20 ns before the read, so a pulse of comp_out near the trip point, or a latch left metastable by a late decision, has that long to settle before it is sampled. comp_out is therefore read by the search registers directly, without a synchroniser.

While trim_load is high and no search runs, the code follows trim_in two to three cycles late. trim_start is ignored while trim_load is high or a search runs, and a pin held high through the release of rst_n starts one search, as before.

## 3 Search Time

The length of each step of a search is given below. The search before these changes read comp_out one half period after its strobe and took 14 cycles once started (17 from the pin, 330 ns).

| Step | Strobes | Cycles |
|---|---|---|
| Start seen after the rising edge of trim_start | none | 2 to 3 |
| Settling after comp_en rises | none | 1 |
| Bits 5 to 2 | 1 each | 2 each, 8 in all |
| Bits 1 and 0 | 5 each | 10 each, 20 in all |
| Whole search from the pin | 14 | 31 to 32, 640 ns at most |

The power bench measures the supply from 850 to 1000 ns, after the longer search. The trim bench stops 720 ns after trim_start (section 9). The channel bench starts its search at 1.1 us and its packets at 2.0 us, which leaves about 260 ns after trim_done.

## 4 Faults Mended

Three faults were shown by cases added to benches/logic/ltia_trim_tb.sv before the fix. The run was `signoff sim signoff/ltia.toml trimlogic --corner typ`, which gave failures = 213 on the earlier RTL and failures = 0 after the fix, with unknown_outputs = 0 in both.

1. trim_in was loaded for up to two cycles after trim_load fell, because trim_load passed a two-flop synchroniser and trim_in did not. The case sets trim_in one cycle before trim_load falls and changes it one cycle after, at five phases of the fall against the clock. All five held the later code (12 instead of 45). trim_in now passes two flops on the same edges.
2. A trim_start pulse that fell between two rising clk edges was never sampled. Pulses of 1, 4, 9 and 18 ns placed clear of every rising edge started no search (four misses, and four more for the code that did not follow). trim_start now sets a capture flop asynchronously.

   The first fix was a toggle flop clocked by trim_start with an asynchronous reset. It passed the Icarus bench, but under d_cosim the search never started (`signoff sim signoff/ltia.toml trim --corner typ`, "measure tdone out of interval"). d_cosim starts the module with rst_n already low, so the flop saw no falling edge of rst_n and stayed unknown. The capture flop is therefore cleared on clk, in reset as well, and the plain d_cosim deck of the logic then started its search 50 ns after trim_start and ended it 610 ns after.
3. comp_out was read one half period after its strobe, 1.6 ns after the 8 ns allowed for the decision and at the comparator's reset edge, where a pulse near the trip point lands. The case drives comp_out unknown for 8 ns after every strobe, and again from 1 ns before to 2 ns after the reset edge when the comparator input lies within 0.1 mV of its trip point. Every one of 200 searches with offsets 0.05 mV either side of a code ended with an unknown code. comp_out is now read 30 ns after the strobe, with no strobe in between.

The planted fault vote_threshold was regenerated against the new line numbers and still gives two failures.

## 5 Search in the Macro

The search was run in d_cosim on the macro (extracted core, other cells as schematics) with the seeded input noise of the trim bench and no mismatch. The runs were `signoff sim signoff/ltia.toml trim --corner CORNER --samples 0` and the same for the bench trimshift, which adds 4 uA of either sign at the input (about 20 mV at the output). The figures are given below, with the residual in mV and in DAC steps.

| Corner | Plain search | +4 uA | -4 uA |
|---|---|---|---|
| typ | code 31, +0.520 mV, 0.515 steps | code 51, +0.315 mV, 0.312 steps | code 11, +0.751 mV, 0.743 steps |
| slow | code 31, +0.545 mV, 0.481 steps | code 50, +1.152 mV, 1.015 steps | code 11, +1.177 mV, 1.037 steps |
| fast | code 31, +0.446 mV, 0.528 steps | code 52, +0.363 mV, 0.430 steps | code 10, +0.536 mV, 0.634 steps |

Both shifted searches at slow miss the one-step rows trim_shift_plus and trim_shift_minus by 1.5% and 3.7%. The output at the next code up was within 0.04 mV of zero, so the comparisons there fell either way in the noise, and the truncating search kept the lower code. The code found is still within one of the best code. Centring the comparison (section 6) would put these residuals near half a step.

trim_done rose 610 ns after trim_start at every corner (1090 ns into the run). The untrimmed offsets with the shift were +19.4 and -20.5 mV at typ, +21.5 and -22.7 mV at slow and +17.2 and -18.2 mV at fast, and the DAC step was 1.011 mV at typ, 1.135 mV at slow and 0.845 mV at fast. With the deck of that time one trim run took about 4.5 CPU minutes and one trimshift run about 9. Section 9 gives the present deck.

## 6 Centring of the Residual

The search keeps the largest code whose output is not negative, so the trimmed offset lies between zero and one step above zero. The DAC's zero lies between codes 31 and 32, which is why the trimmed offset at typ, slow and fast without mismatch is about +0.5 mV.

A final extra comparison cannot centre it. Once the search has found code c with a non-negative output at c and a negative one at c + 1, a comparison at any whole code returns a sign that is already known, so it cannot tell whether the residual lies above or below half a step. Centring needs the comparison itself shifted by half a step while the search runs. One more DAC unit sunk from one input only moves the differential output by half a step, because moving a unit from one side to the other moves it by a whole one.

This unit is built in ltia_bias (MNSC, switched by comp_en, design review findings 19 to 21). A plain ngspice operating point of the macro at typ on the extracted core, code 32, gave -0.493 mV with comp_en low and +0.013 mV with it high, and -0.999 mV at code 33 with it high, so the unit moves the output by half a step. The search now ends at the code whose output, with the unit on, is the smallest that is not negative, and the residual after the search lies within half a step of zero before noise. The runs of the trim and trimshift benches at commit 7c94ca6 (`signoff sim signoff/ltia.toml trim --samples 0` and `trimshift`, one corner each, extracted core) gave the results below.

| Corner | Plain search | +4 uA | -4 uA |
|---|---|---|---|
| typ | code 31, +0.520 mV, 0.515 steps | code 51, +0.314 mV, 0.311 steps | code 11, +0.752 mV, 0.744 steps |
| slow | code 31, +0.545 mV, 0.481 steps | code 51, +0.013 mV, 0.012 steps | code 12, +0.041 mV, 0.036 steps |
| fast | code 31, +0.446 mV, 0.528 steps | code 52, +0.363 mV, 0.429 steps | code 10, +0.537 mV, 0.635 steps |

With no shift the offset at code 32 is half a step below zero, because the DAC's zero lies between codes 31 and 32, so the trimmed offset is about half a step either way and the noise picks the side. At -4 uA at typ and fast the search kept the code below the best one. The output at the best code with the unit on was only 0.2 and 0.1 mV above zero, and the single comparison of bit 2 fell the other way in the noise (0.26 and 0.30 mV rms at the output). Half a step either way is therefore not held by one search with noise, as finding 19 showed, and the rows hold the residual to one step. The noiseless searches of the logic bench, run around the model, end at the rounded code exactly.

## 7 Checks Not Run

- trim_start drives an asynchronous set, so the OpenROAD flow must treat the path from the capture flop into its synchroniser as asynchronous. With the settling cycle of section 1 the flow routed with 0 violations and gave 0.288 ns of setup slack (slow) and 0.113 ns of hold slack (fast) (`signoff sim signoff/ltia.toml flow -j 2` at commit 6126961).
- Metastability cannot be shown in Icarus. The 20 ns between the comparator's reset edge and the read rests on the comparator's decision row and on its latch resolving within that time.
- The channel bench was not run with the centring unit outside CI. The 24 mismatch samples of offset_trimmed with it gave 1.13 mV worst and 1.17 mV sigma before trim with the earlier deck of section 9 (`signoff sim signoff/ltia.toml trim --corner typ -j 3` at commit 76c833c).

## 8 Testbench on the Model

benches/logic/ltia_trim_tb.sv drives ltia_model, which contains this RTL, through its pins at the model's nominal parameters. The input offset is set by i_pd, and the expected code is worked out from the model's own DAC equation with the centring unit on, so it is the largest code whose input current is positive, or zero. The model runs with a 20 ps step, and run.sh elaborates the bench twice because the noise density is a parameter: once quiet for every case but the noisy searches, and once with 8 pA/rtHz of input noise (127 nA over 250 MHz) for those. run.sh adds the failures and unknown outputs of both runs, and it fails when Icarus fails, when the bench times out or when a figure is missing.

The cases are listed in the following table.

| Case | Searches | Pass condition |
|---|---|---|
| Reset from an undriven rst_n, no clock | none | the nine logic outputs known, code 32, trim_done, comp_en and comp_clk low |
| Noiseless search, one random offset in each code band from -4 to 68 | 72 | ideal code, 14 strobes, comparator idle after, both saturated ends met |
| Noisy search, random offsets from -4 to 68 | 100 | output noise at least 0.8 mV rms, output after the search (mean of 100 ns) within 4 mV |
| Majority vote, 2 and 3 of 5 in both orders | 2 | codes 41 and 42 where the model alone gives 43 |
| trim_start held high, override and hold, start under trim_load, trim_load and a second start during a search, trim_in at five phases, start pulses of 1 to 18 ns | 6 | as in section 2 |
| Comparator near the trip point, offsets 0.05 step either side of every code from 1 to 63 | 63 | ideal code |
| Reset during a search | 1 | code 32, trim_done, comp_en and comp_clk low |

The scripted votes and the timed comparator force the comparator net at the logic's pin and release it after each search, so the model's own decision returns at once. In the first cut the force was held across both vote searches, and the second search ended at code 62 instead of 42 (Icarus run of the bench), because the last forced vote stood through the unvoted strobes of the next search. The force is now released after each search and the bench checks that the model's decision is back. The timed comparator holds that net unknown until 8 ns after the strobe, or until the model's decision if that is later, and near the trip point (within 0.1 mV) again from 9 to 12 ns.

The figures of `signoff sim signoff/ltia.toml trimlogic --corner typ` are given below, for the RTL before the settling cycle of section 1, for a copy of it with the planted fault vote_threshold, and for the present RTL (commit 6126961). The run took between 78 and 103 s on one core.

| Figure | Before | vote_threshold | Present |
|---|---|---|---|
| failures | 0 | 2 (both vote cases, code 43) | 0 |
| unknown_outputs | 0 | 0 | 0 |
| longest_search_ns | 619.5 | 619.5 | 639.5 |
| noise_output_rms_mv | 0.901 | 0.901 | 0.901 |
| worst_noisy_code_error | 2 | 2 | 2 |
| worst_noisy_residual_mv | 2.049 | 2.049 | 1.915 |
| worst_noiseless_residual_mv | 0.494 | 0.494 | 0.494 |
| longest_decision_ns | 5.90 | 5.90 | 5.90 |
| near_trip_strobes | 255 | 255 | 255 |

The noisy searches of the present RTL draw their noise at other times, so their worst residual moves within the spread of the seeds given below. The planted fault was not run on the present RTL. Its patch still applies, 6 lines lower.

With a 10 ps step the quiet figures are unchanged, and the noisy run gives 0.869 mV rms, a code error of 1 and a residual of 1.676 mV. Two other noise seeds at 20 ps give 0.878 and 0.871 mV rms, a code error of 2 and residuals of 2.056 and 2.278 mV, so the change with the step lies within the spread of the seeds. The RTL of e3a3410, before the faults of section 4 were mended, gives 76 failures on this bench: 63 timed searches, 5 trim_in phases and 8 for the short start pulses.

## 9 Trim Bench

The trim benches run the search in d_cosim on the macro with the logic pins, bridges and clock of the product (benches/parts/trim_logic.sp and clock.sp). d_cosim runs one analysis a session, so benches/trim_search.py runs three decks in turn at each corner and sample: noise.sp for the integrated output noise, trim_gain.sp for the DC transimpedance at code 32 (a .tf analysis), and trim.sp for the search.

Devices are silent in transient, so trim.sp adds a seeded Gaussian current between the inputs while comp_en is high. The comparator samples the output only at its strobes, so one value is held for each clk period. It steps 2.13 ns after each rising edge, 7.87 ns before the strobe, which leaves the TIA about 16 time constants to settle. Each decision therefore sees one independent draw, and the transient gets one noise breakpoint a cycle instead of one every 0.5 ns. The standard deviation is the integrated output noise of noise.sp (100 kHz to 250 MHz) over the DC transimpedance, so the held output noise at each strobe equals the integrated noise. The injected noise is an estimate, because the noise above 250 MHz and the comparator's own noise are left out. The earlier deck filtered a sequence held for 0.5 ns at 250 MHz and sized it by the input-referred noise, which by estimate put about 0.2 mV rms at the output. The noise is off outside the search, so the offsets before and after the search are measured without it.

The sequence of trim.sp is given in the following table. The overrides and the hold check feed dac_step_mv, dac_range_mv and load_hold_errors.

| Time | Pins | Figure measured |
|---|---|---|
| 0 to 20 ns | rst_n low | |
| 40 to 60 ns | code 32, comp_en low | offset_untrimmed_mv |
| 60 ns | trim_load high, trim_in at 0 | |
| 130 to 160 ns | code 0 | dac_step_mv, dac_range_mv |
| 160 ns | trim_in at 63 | |
| 230 to 260 ns | code 63 | dac_step_mv, dac_range_mv |
| 260 ns | trim_load low | |
| 290 to 320 ns | code 63 held | load_hold_errors |
| 320 ns | trim_start high | search_ns |
| trim_done + 40 to + 80 ns | code found, comp_en low | offset_mv, residual_mv, trimmed_code |

A mismatch sample of the trim bench leaves the overrides and the hold check out and raises trim_start at 60 ns, because the two rows with samples, offset_trimmed and offset_untrimmed, need only the offsets before and after the search. trim_search.py tells a sample by the mismatch model sections that the corner header loads. The shifted searches of trimshift and trimshift_mismatch run the overrides with +4 uA only, and the DAC step of that run gives the residual in steps for both signs. residual_steps of trimshift_mismatch is the larger of the two, and residual_mv is its signed residual. The run stops 720 ns after trim_start with a maximum step of 2 ns.

The runs without mismatch before and after the change are given below (`signoff sim signoff/ltia.toml trim --corner CORNER --samples 0`, at commit 1e338b3 before and 71f9ad2 after, extracted core with the other cells as schematics). CPU time is the user time of the whole bench (noise, gain and search decks) on this machine while other simulations shared it.

| Corner | Deck | Code | Before trim (mV) | After trim (mV) | DAC step (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| typ | earlier | 31 | -0.552 | +0.520 | 1.0107 | 455 |
| typ | present | 31 | -0.493 | +0.492 | 1.0109 | 141 |
| slow | earlier | 31 | -0.576 | +0.545 | 1.1348 | 466 |
| slow | present | 31 | -0.519 | +0.518 | 1.1350 | 125 |
| fast | earlier | 31 | -0.480 | +0.446 | 0.8454 | 455 |
| fast | present | 31 | -0.419 | +0.419 | 0.8455 | 136 |

The codes and DAC steps agree. The offsets move by 0.03 to 0.06 mV, because the earlier deck averaged its injected noise into both windows (40 and 100 ns of noise with a correlation time near 1 ns). Plain ngspice operating points at typ give -0.493 mV at code 32 and +0.493 mV at code 31 with comp_en low, which the present deck reproduces. At typ the present deck gives the same code and offsets within 0.01 uV with a maximum step of 100 ps, a held noise of zero or a 0.2 ns filter on the noise, and the 2 ns step takes about 30% less CPU time than 100 ps (plain ngspice copies of the typ deck). The noise itself costs almost nothing, since the run takes about 12,000 time points with or without it.

The deck cannot be thinned without changing its figures. ngspice draws trrandom from the same generator as the kit's agauss, so every device with mismatch parameters ahead of the noise source, the standard cells of the pins included, moves the noise sequence of the search, and with it the codes that lie near a threshold. A plain ngspice deck with seed 3 gave other held values from trrandom once five agauss parameters were placed ahead of it. Looser tolerances were not tried, because the codes of every corner and sample would have to be run again to show that none moved.

## 10 Trimmed Offset over Mismatch

The 24 mismatch samples of offset_trimmed at typ were run with the present deck (`signoff sim signoff/ltia.toml trim --corner typ --samples 24 -j 1` at commit 71f9ad2, extracted core with the other cells as schematics). The row is met, with 1.11 mV worst after the search (sample 18) against 4 mV. Before the search the offsets have a sigma of 1.16 mV and a mean of -0.32 mV, from -1.84 to +2.28 mV. Nine samples end with a larger offset than they had at code 32, and 18 of the 24 residuals are positive. The offsets of every sample are given below in mV.

| Sample | Before | Code | After | Worse |
|---|---|---|---|---|
| 1 | -0.334 | 31 | +0.619 | yes |
| 2 | -0.716 | 32 | -0.715 | |
| 3 | +0.079 | 31 | +0.999 | yes |
| 4 | -0.563 | 31 | +0.454 | |
| 5 | -0.938 | 31 | +0.078 | |
| 6 | -0.360 | 31 | +0.621 | yes |
| 7 | -1.066 | 31 | -0.011 | |
| 8 | -1.798 | 30 | +0.128 | |
| 9 | +1.239 | 33 | +0.236 | |
| 10 | +2.276 | 34 | +0.233 | |
| 11 | -1.782 | 30 | +0.249 | |
| 12 | -1.432 | 31 | -0.530 | |
| 13 | -1.768 | 30 | +0.292 | |
| 14 | +1.117 | 33 | +0.112 | |
| 15 | +1.284 | 34 | -0.727 | |
| 16 | -0.209 | 31 | +0.751 | yes |
| 17 | +0.458 | 33 | -0.575 | yes |
| 18 | +0.080 | 31 | +1.110 | yes |
| 19 | -1.629 | 30 | +0.351 | |
| 20 | -1.149 | 31 | -0.201 | |
| 21 | +1.101 | 32 | +1.101 | yes |
| 22 | +0.112 | 31 | +1.044 | yes |
| 23 | +0.186 | 31 | +1.105 | yes |
| 24 | -1.836 | 30 | +0.211 | |

The offset before the search is the output at code 32, one of the codes that the search can end at, so a search that ends at the best code never leaves a larger offset. Every sample marked worse ended one code from the best. Eight samples have their best code at 32 (before the search within half a step of zero), and none of them kept it. The search ends at the code whose output with the centring unit on lies just above the comparator's trip point, so the residual lies within one step above the trip point less the unit's half step. The candidates were checked as follows.

- Comparator trip point. In the macro the comparator trips at +0.55 mV at code 32 and +0.33 mV at code 48 without mismatch, although its own bench puts it at zero ("Comparator Trip Point in the Macro"). This cancels the centring unit, so the threshold of the search lies near zero instead of half a step below it, and the comparator's mismatch (0.41 mV sigma, comparator_offset row) spreads it further. A Monte Carlo of the quantiser alone (100,000 draws in Python, offsets before the search of 1.17 mV sigma, 0.4 mV of comparator mismatch) gives about 5 of 24 samples worse with the threshold at zero and about 3 with the threshold half a step below zero.
- Injected noise and the majority vote. Searches of samples 1, 3 and 6 with the noise set to zero ended at the same codes and offsets as with noise (plain ngspice copies of the sample decks). Seven of the eight samples whose best code is 32 ended at 31, and that boundary is decided by the single strobe of bit 5 at code 32, not by a vote. In the noiseless run of sample 3 the output at that strobe was +0.71 mV and still settling from the rise of comp_en 10 ns earlier, which had swung it to -2.4 mV, and the comparator called it negative.
- Centring unit. It moves the output by +0.506 mV at code 32 (0.50 step, operating points at typ).
- DAC nonlinearity. The step from code 32 to 31 is 0.986 mV against a mean of 1.011 mV (0.025 step).
- The search. The logic bench ends at the rounded code in every noiseless case and in all 63 cases near a trip point (section 8), so the search follows the comparator's decisions.

The cause is therefore the comparator's trip point in the macro, with its mismatch, and not the search, so the RTL is unchanged. The trim bench still meets offset_trimmed, because the residual stays within about one step. The offset after trim is at most about one step plus the comparator's offset until the trip point is corrected or the centring unit is sized for it.

The first four samples were also run with the earlier deck (`signoff sim signoff/ltia.toml trim --corner typ --samples 4 -j 1` at commit 1e338b3). Their results are compared below in mV.

| Sample | Earlier deck | Present deck |
|---|---|---|
| 1 | code 31, -0.342 before, +0.589 after | code 31, -0.334 before, +0.619 after |
| 2 | code 31, -0.806 before, +0.159 after | code 32, -0.716 before, -0.715 after |
| 3 | code 31, +0.063 before, +1.029 after | code 31, +0.079 before, +0.999 after |
| 4 | code 31, -0.586 before, +0.465 after | code 31, -0.563 before, +0.454 after |

In sample 2 the output at code 32 with the unit on is -0.21 mV, within the noise of the comparator's trip point in that sample, and the single strobe of bit 5 fell the other way in the two decks, whose noise sequences differ. The other offsets differ by the noise that the earlier deck averaged into its windows.

The earlier deck took 2291 s of CPU for these four samples and the typ run (458 s a run), and the present deck 3067 s for 24 samples and the typ run (122 s a sample), with other simulations sharing the machine.

The 24 samples were run again with the comparator's series resistors, the 64-unit DAC gate diode and the settling cycle of section 1 (`signoff sim signoff/ltia.toml trim --corner typ --samples 24 -j 2` at commit 6126961, extracted core). The row is met, with 1.558 mV worst after the search (sample 5) against 4 mV. Before the search the offsets have a sigma of 1.13 mV, from -2.83 to +1.40 mV. Four samples end with a larger offset than they had at code 32, against nine before. The netlist has changed since the earlier run, so the draws of a sample are not those of the same sample above. Sample 5 has the comparator offset of about -1.0 mV in the macro that misses trim_shift_mismatch ("Comparator Trip Point in the Macro", section 4). The offsets of every sample are given below in mV. The run took 2826 s of CPU for the 24 samples and the typ run.

| Sample | Before | Code | After | Worse |
|---|---|---|---|---|
| 1 | +1.396 | 33 | +0.375 |  |
| 2 | -0.357 | 31 | +0.535 | yes |
| 3 | +0.085 | 32 | +0.087 |  |
| 4 | +0.801 | 32 | +0.801 |  |
| 5 | -0.543 | 33 | -1.558 | yes |
| 6 | -2.832 | 30 | -0.853 |  |
| 7 | -0.695 | 31 | +0.355 |  |
| 8 | -1.804 | 30 | +0.119 |  |
| 9 | +0.168 | 33 | -0.825 | yes |
| 10 | -1.084 | 31 | -0.155 |  |
| 11 | -1.344 | 31 | -0.356 |  |
| 12 | -2.343 | 30 | -0.397 |  |
| 13 | +0.850 | 33 | -0.149 |  |
| 14 | -1.517 | 30 | +0.603 |  |
| 15 | -1.321 | 30 | +0.639 |  |
| 16 | -0.616 | 32 | -0.615 |  |
| 17 | -0.579 | 31 | +0.353 |  |
| 18 | +0.971 | 33 | -0.043 |  |
| 19 | -2.448 | 29 | +0.544 |  |
| 20 | -1.116 | 31 | -0.165 |  |
| 21 | +0.327 | 32 | +0.328 |  |
| 22 | -0.536 | 32 | -0.535 |  |
| 23 | +0.149 | 32 | +0.149 |  |
| 24 | +0.431 | 31 | +1.444 | yes |

## 11 Shifted Searches

The shifted searches at the corners with the present deck are given below (`signoff sim signoff/ltia.toml trimshift --corner typ,slow,fast --samples 0 -j 1` at commit 71f9ad2, extracted core). Both rows are met, and the codes and residuals agree with section 6 within one code. At fast the +4 uA search ended at code 53 instead of 52, where the output with the centring unit on is -0.09 mV, within the comparator's trip point and noise. The bench took 835 s of CPU for the three corners (six searches).

| Corner | +4 uA | -4 uA |
|---|---|---|
| typ | code 51, +0.287 mV, 0.283 steps | code 11, +0.725 mV, 0.717 steps |
| slow | code 51, -0.014 mV, 0.012 steps | code 12, +0.014 mV, 0.012 steps |
| fast | code 53, -0.510 mV, 0.603 steps | code 10, +0.510 mV, 0.603 steps |

The row trim_shift_mismatch repeats both searches over six mismatch samples at typ (`signoff sim signoff/ltia.toml trimshift_mismatch --corner typ --samples 6 -j 1` at commit 71f9ad2, extracted core). Its figure is the larger residual of the two searches in DAC steps. The results are given below.

| Sample | DAC step (mV) | +4 uA | -4 uA | Figure (steps) |
|---|---|---|---|---|
| 1 | 1.0093 | code 51, +0.586 mV | code 11, +0.682 mV | 0.676 |
| 2 | 1.0170 | code 52, -1.032 mV | code 11, +0.507 mV | 1.014 |
| 3 | 1.0158 | code 51, +0.672 mV | code 12, +0.406 mV | 0.662 |
| 4 | 1.0153 | code 51, +0.287 mV | code 11, +0.611 mV | 0.602 |
| 5 | 1.0208 | code 51, -0.182 mV | code 11, +0.349 mV | 0.342 |
| 6 | 1.0043 | code 51, +0.530 mV | code 11, +0.746 mV | 0.743 |

The row misses in sample 2 by 1.4%. The +4 uA search ended at code 52, one above the best code 51 (-0.015 mV), because the comparator called -0.53 mV positive at code 52 with the centring unit on. The same sample kept code 32 in the trim bench with -0.21 mV there, so its comparator trips well below zero in the macro. The miss follows from the comparator's trip point and its mismatch (section 10).

The same searches were run again after the comparator got its 2 kOhm series resistors and the DAC its 64-unit gate diode (`signoff sim signoff/ltia.toml trimshift_mismatch --corner typ --samples 2 -j 2` at commit cdf4c9d, extracted core). Sample 1 gave 0.408 steps (+4 uA at code 53, -4 uA at code 13) and sample 2 gave 0.659 steps (codes 51 and 11), so sample 2 now ends at its best code. The row is judged over all six samples in CI. The bench took 1635 s of CPU for the six samples (12 searches).

The searches were run again with the settling cycle of section 1 (`signoff sim signoff/ltia.toml trim trimshift --corner typ,slow,fast --samples 0 -j 2` at commit 6126961, extracted core). Every row at the corners is met, and the plain searches end at code 31 with the residual in the table below. The run took 1217 s of CPU for the three plain searches and six shifted ones.

| Corner | Plain search | +4 uA | -4 uA |
|---|---|---|---|
| typ | code 31, +0.492 mV, 0.487 steps | code 51, +0.323 mV, 0.321 steps | code 11, +0.686 mV, 0.680 steps |
| slow | code 31, +0.517 mV, 0.457 steps | code 51, +0.031 mV, 0.028 steps | code 12, -0.031 mV, 0.028 steps |
| fast | code 31, +0.418 mV, 0.495 steps | code 52, +0.343 mV, 0.406 steps | code 11, -0.342 mV, 0.405 steps |

The mismatch row trim_shift_mismatch is still missed in sample 5 (1.36 steps), because of the comparator's offset in that sample ("Comparator Trip Point in the Macro", section 4).

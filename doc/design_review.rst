.. ============================================================================
.. design_review.rst : findings of the plan reviews and their cover
.. ============================================================================

=====================
LTIA Design Review
=====================

1 Findings
==========

The plan was reviewed before design work by reviewers with no part in it, who
worked failing cases through it by hand. The findings and their fixes are
listed in the next table, with the test or run that covers each. Bench names
refer to decks in benches/ and rows to signoff/ltia.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A CMFB driving M2 and sensing the outputs changes sign at 0.5 mA DC,
       where the Rl clamps conduct, so the output common mode latches.
     - serious
     - The CMFB senses xp and xn and drives M5, a path of
       1/(g_m4 (1 - RK)) whatever Rl does. M2 takes its bias from a
       stage-1 replica.
     - loop bench prints each DC return ratio with its sign; rows pm_cm_0
       and pm_cm_500u
   * - 2
     - M6 and M9 sit at higher drain voltages than M4 and M7, so DIBL
       raises RK to 0.9 at typical and above 1 at the fast corner.
     - serious
     - Channels of 0.5 um, mirror drain voltages matched, measured RK held
       at 0.82 or less.
     - loop bench prints R, K and RK at every corner; rows power and
       channel
   * - 3
     - A diode clamp cannot hold 1 mA within the 0.35 V left at the slow
       corner, so the second stage leaves saturation at 1 mA.
     - serious
     - Saturation at 1 mA stated, clamp capacitance under 100 fF, headroom
       sweep to 1.5 mA.
     - headroom bench; rows pwd_1ma and pwd_1m5a
   * - 4
     - With both clamps conducting the TIA return ratio stays below 1, and
       a bench that needs a crossover fails a loop that cannot oscillate.
     - serious
     - A loop of the right sign that never reaches 1 has an unbounded
       margin, printed as 180 degrees with its peak return ratio.
     - tests/test_loop.py (loops with and without a crossover, wrong sign,
       no loop); row pm_tia_500u
   * - 5
     - A constant-gm reference falls to 0.64 of nominal at the slow
       corner, below the 0.5 mA that the pair must steer.
     - serious
     - V_GS/R reference in ltia_bias.
     - rows pwd_1ma, pm_tia_500u and startup at the slow corner
   * - 6
     - A 300 MHz crossover with 0.8 pF gives a loop gain of 3.8 and a
       transimpedance under the 4.0 kOhm floor at the fast corner.
     - serious
     - Loop gain near 10 at every corner, Rf and Rl near 2.75 kOhm,
       C_in of 1.3 pF planned.
     - rows transimpedance and bandwidth at every corner; loop bench
       prints the DC return ratio
   * - 7
     - The CPU estimate did not add up, and a fault on the trim row would
       take CI past its time limit.
     - serious
     - Trim samples start from the operating point, faults aim at short
       benches.
     - CI run time, recorded with each landing
   * - 8
     - A 20 um2 comparator pair gives 0.84 mV sigma, and a DAC fed from a
       constant-gm reference covers only 2.8 sigma at the slow corner.
     - moderate
     - Comparator pair near 40 um2 with L of 1 um or more, DAC from the
       V_GS/R reference, step and range printed at every corner.
     - rows comparator_offset and offset_trimmed; trim bench prints
       dac_step_mv and dac_range_mv
   * - 9
     - A start with trim_load high strobes a fixed offset, ends at code 0
       and leaves about -27 mV.
     - moderate
     - trim_start is ignored while trim_load is high or a search runs, and
       trim_load acts only outside a search.
     - benches/logic/ltia_trim_tb.sv; row logic_bench

2 Second Reading
================

A second reading of the plan and the specification raised the cases below.
Each was checked with the shortest simulation that shows it, and the cases
that held for the plan are kept with their fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At power-up the core can latch in a second common-mode state with
       the outputs low, which a settling-only start-up row accepts.
     - serious
     - Held, and worse than stated: with Rf closing a positive common-mode
       loop of gain near 1.7, the planned first stage latched at 0.25 V
       and at 0.84 V on the two ramps, so a start-up path alone could not
       fix it. M2 is driven instead from a replica inside the core whose
       input device sees the real input common mode, with a slow trim pair
       on the output and x common modes.
     - startup bench prints cm_error_mv; row startup_cm
   * - 11
     - An eye threshold that follows each packet hides the late falling
       edge of a strong packet, and a shifted eye passes.
     - serious
     - One fixed threshold of +25 mV differential for every packet,
       as the following stage slices.
     - tests/test_eye.py (shifted, asymmetric and weak eyes fail); rows
       pwd_1ma and channel
   * - 12
     - M1 cannot have both the planned headroom and a loop gain of 10;
       in moderate inversion T is near 29 and the margin falls to about
       43 degrees.
     - serious
     - The tail is split under each M1 source and the sources are joined
       by an rppd degeneration resistor, which sets T without using tail
       headroom.
     - loop bench prints the DC return ratio; row pm_tia_0
   * - 13
     - Cascodes on M6 and M7 cannot match the mirror drain voltages, so
       RK can exceed 1.
     - serious
     - Held. A cascode on M9 left its bias stack 0.04 V at the typical
       corner. M6 was made 2 of the 20 M4 fingers (R = 1/10), which keeps
       the measured RK at 0.60 to 0.77 with no photocurrent. At 0.5 mA DC
       RK reaches 0.86 at the fast corner, and R departs from the 1/9 of
       the specification; both stay open in signoff/pending.
     - loop bench prints R, K and RK; headroom bench
   * - 14
     - The code after trim_load falls is undefined, and a multiplexer
       that returns to mid-scale leaves about 18 mV.
     - moderate
     - The last loaded code is held until the next search or reset.
     - benches/logic/ltia_trim_tb.sv; trim bench prints
       load_hold_errors; row load_hold

3 Comparator with an NMOS Input Pair
====================================

At the slow corner the output common mode of the macro is 0.608 V, and the
PMOS-input StrongARM decided a 0.1 mV input after the trim logic had read
comp_out, so the search was blind there. The change replaces the PMOS pair
by an NMOS pair of 80 um2 a side in a mirrored StrongARM, parks the inputs
at vss while comp_en is low, and drops the kickback dummies. Before it
landed, it was reviewed by a reviewer with no part in it, given only the
specification, the plan and the change. The reviewer ran the cell's
schematic in plain ngspice decks at the three corners and five crossings.
The findings are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The strobe drags the input gates down by 36 to 171 mV, so unequal
       source impedances become offset: 0.15 to 0.24 mV per 1% of source
       resistance and 0.14 to 0.17 mV per fF of load (110 fF against
       100 fF on inn moves the trip point by 1.68 mV at typ).
     - moderate
     - The datasheet requires the loads of outp and outn to match within
       5 fF, and 5 fF more on one input moves the trip point by 0.39 to
       0.49 mV over the corners. Unequal source resistance comes from the
       core's own mismatch, which the trim bench's mismatch samples carry.
       A search that swaps the comparator inputs and averages two codes
       would cancel every static comparator offset, but it is not built.
     - row comparator_load_skew (5 fF, at most 1 mV); row offset_trimmed
   * - 16
     - The offset sigma is over the plan's budget: 0.76 mV at typ and
       1.02 mV at slow (24 samples each), 1.13 mV at 0.72 V. At slow,
       three sigma, one trim step and the DAC nonlinearity add to 4.36 to
       4.56 mV against the 4 mV limit after trim, before noise. CI draws
       mismatch at typ only.
     - serious
     - Pair of eight 20 / 1 um units a side (160 um2), latch NMOS and
       PMOS of four times the area (16 and 4 um2 a side), transmission
       gates of 12 / 0.5 and 24 / 0.3 um. Sigma 0.41 and 0.49 mV at slow
       at 0.56 and 0.72 V, and 0.41 mV at typ with gates of twice that
       width (24 samples each), decision within 6.7 ns with those gates. The wider gates loaded the TIA outputs enough to
       let the rebound at ff_wcs cross the threshold, so they were halved
       ("Comparator Load and the Rebound at Fast").
     - rows comparator_offset and offset_trimmed (typ); slow corner by a
       recorded run outside CI, ``signoff sim signoff/ltia.toml comp
       --corner slow --samples 24 --at cm=0.56,0.72``; rows
       comparator_decision and comparator_decision_mismatch
   * - 17
     - With comp_en low and no strobe yet, the NOR latch sits at its
       balance point: comp_out at 0.18 V and 47 uA drawn until the first
       strobe, and for ever when the code is loaded at the pins.
     - minor
     - enb is a third input of the NOR that drives q, so comp_out is low
       while comp_en is low (1.5 nA at typ).
     - comp bench stops when the cell draws more than 1 uA before its
       first strobe (caught on a netlist without the fix)
   * - 18
     - At ff, 1.08 V, -20 C and 0.40 V, an input 2 uV from the trip point
       pulses comp_out high from 3.3 to 4.0 ns after the strobe, then
       low again before the read at 9.6 ns.
     - minor
     - None in the comparator. The search now reads comp_out 29.6 ns after
       the strobe, with a cycle free of strobes after each one ("ltia_trim
       Pin Timing and Search Cadence"), and the datasheet must state it.
     - decision bench and rows comparator_decision and
       comparator_decision_mismatch (decision within 8 ns)

4 Centring Unit of the Trim DAC
===============================

The search truncates, so the trimmed offset lay between zero and one DAC step
above zero. The change adds one more DAC unit to ltia_bias, steered to inn
while comp_en is high and parked on vdd otherwise, so the output is raised by
half a step during the search and the residual is centred. Before it was
built, it was reviewed by a reviewer with no part in it, given only the
specification, the plan and the change. The reviewer ran the bias cell with
the unit at the three corners in plain ngspice decks, a linear stand-in for
the TIA and a model of the search with noise. The findings are listed in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - With 0.8 mV rms of noise at the comparator, a residual of half a step
       either way cannot be held by one search: at +0.1 mV of true offset,
       45% of searches end one code low. Over offsets of +-20 mV, 38% end
       outside half a step.
     - minor
     - The half-step bound is checked on noiseless searches, which must end
       at the rounded code exactly. The noisy searches on transistors are
       held to the specification's 4 mV and to one step.
     - logic bench around the model (noiseless searches); rows
       offset_trimmed, offset_trimmed_corners, trim_shift_plus and
       trim_shift_minus
   * - 20
     - If the park switch and the inn switch overlap, vdd reaches inn through
       both: with the park switch gated by the inverse of comp_en and the
       inn switch by comp_en, an 88 uA peak and 11.6 fC reach inn at fast
       when comp_en rises, and the output dips by 55 mV. When comp_en falls,
       the inn switch's own charge (6.7 fC at fast) moves the output by
       +34 mV (linear stand-in of the TIA).
     - minor
     - The inn switch is driven through a second inverter, as the DAC's own
       switches are, so the park switch opens first when comp_en rises. The
       first strobe comes one half period (10 ns) after comp_en rises. The
       disturbance after the search settles before the trimmed offset is
       read, and the datasheet gives the time from trim_done to the first
       packet.
     - trim bench (offset read 100 ns after trim_done); channel bench
   * - 21
     - The change gave the DAC switches as 0.5 um / 2 um, which reads as
       W = 0.5 um and L = 2 um, while the netlist has W = 2 um and
       L = 0.5 um.
     - minor
     - The unit's switches are drawn as the DAC's own (W = 2 um,
       L = 0.5 um).
     - netlist of ltia_bias

5 Review of the Built Macro
===========================

The built macro was read against the specification, netlists and benches,
and short decks were run at one corner each. The review found faults that let
a row pass while the circuit did not do what the row claims. Each is listed
in the next table with the bench case that showed it, its fix, and the row
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The DAC gate line charged at 2.4 uA into about 9 pF. On the channel
       bench's timing it sat at 0.30 of its final 0.45 V when the search
       started, so +1 uA at the input ended at code 48 where 37 is right
       (6.90 steps, channel bench with a known offset at typ, commit
       e22a64b). The trim rows passed only because trim.sp starts from a
       settled operating point, and the channel bench had no offset.
     - serious
     - MN12 is 64 diode units fed 12.8 uA, so the line settles with the
       reference ("DAC Gate Line Too Slow for the Search after
       Power-Up"). The start-up bench judges the DAC by the output at
       code 63, and the channel bench starts the search 1.71 us after the
       supply passes 90%, after the start-up time.
     - channel bench with +1 uA at the input, row channel_trim_residual
       (one DAC step at every corner); row startup with the DAC probe
   * - 23
     - out_of_reach covers a whole row, so a regression of the 1 mA eye or
       of the model's Class AB bound at typ or fast would hide under the
       pending entry of the slow corner, and the planted model fault could
       not be credited.
     - moderate
     - Rows of the project's own hold the same figures at typ and fast, and
       the fault m9_half_fingers is aimed at the model's row (30.2% at typ
       with the fault, model bench in a patched copy).
     - rows pwd_1ma_typ_fast and model_classab_bound_typ_fast; fault
       m9_half_fingers
   * - 24
     - The 24 untrimmed offsets lie within about +-2.3 mV, so the
       specification's 4 mV row would pass with code 32, and several
       samples ended worse after the search than before it.
     - moderate
     - A row the search must earn: searches with +4 uA and -4 uA at the
       input over six mismatch samples, each ending within one DAC step.
       Samples end worse because the comparator's trip point lies away
       from zero, not because of the search. Without mismatch it was near
       +0.5 mV in the macro and is now within 0.12 mV of zero at every
       corner, but the comparator's own offset (0.56 mV sigma) still puts
       some samples past the half step that the search tolerates
       ("Comparator Trip Point in the Macro", section 4). The row is not
       yet met (signoff/pending).
     - row trim_shift_mismatch (trimshift_mismatch bench)
   * - 25
     - The core's trim pair (Ma, Mb) closes a third common-mode loop
       through vb2, M2, M4 and Rl, sharing xcm with the CMFB. No bench
       opened it.
     - serious
     - The drains of Ma and Mlc are on a net of their own (vb2_trim), a
       port of ltia_core joined to vb2 in ltia, and the loop bench breaks
       it there. It crosses over at 6.7 to 10.5 MHz with 94 to 96 degrees
       at 0 mA, at the CMFB's crossover rather than below it; both loops
       keep at least 79 degrees with the other closed ("Stage-1 Trim
       Loop").
     - rows pm_trim_0 and pm_trim_500u (the latter cannot fail, its return
       ratio stays under one); vb2 among the start-up probes
   * - 26
     - The loop bench ran with comp_en low. With the comparator in reset on
       the outputs the TIA margin at 0 mA was 50.5 degrees at typ and 48.1
       at fast.
     - serious
     - 2 kOhm rppd in series with each comparator input isolates the input
       pair's capacitance at the loop's crossover (59.5 and 58.9 degrees in
       reset; "Comparator Load on the TIA Loop"). The loop bench measures
       the comparator disabled, in reset and evaluating, the last with its
       latch decided by a transient operating point (60.8 to 61.0
       degrees), and holds the worst against pm_tia_0.
     - row pm_tia_0 (worst of the three comparator states); rows
       comparator_offset, comparator_decision and comparator_load_skew
   * - 27
     - At slow with 0.5 mA DC the TIA loop's DC return ratio is 0.44 and
       the CMFB's 0.31, so both margins print as unbounded and the rows
       cannot fail there.
     - minor
     - The rows stay as the specification writes them. The loop bench
       prints the DC return ratio and the crossover, or none, beside every
       margin, and the datasheet says where a loop has no gain above one
       (the input pair is fully steered at 0.56 mA of I_D2).
     - tests of the loop measurement; rows pm_tia_0 and pm_cm_0, which the
       loops earn at every corner
   * - 28
     - CI used 388 CPU minutes, over half in the trim bench (about 7.5 CPU
       minutes a search with the noise stepping every 0.5 ns), so it
       cannot meet 30 minutes on 8 cores.
     - moderate
     - The search deck holds its noise for a clock period, runs with a
       2 ns maximum step, and leaves the override sequence out of the
       mismatch samples (141 against 455 CPU seconds at typ, codes and DAC
       steps unchanged). The search decks later took reltol 1e-3, the
       range ladder stops at 1.5 mA, and the planted faults, the core's
       sign-off and the headroom bench run beside the main run: the
       clean-clone run of commit bd07f58 took 20 minutes and 137 CPU
       minutes ("Run Time of the Transient Benches").
     - CI time, recorded at each landing
   * - 29
     - The search strobed the comparator 10 ns after comp_en rose, while
       the outputs still settled from the step that connecting the
       comparator gives them (0.28 mV off the settled difference at typ).
     - moderate
     - The search waits one clk cycle without a strobe after comp_en
       rises, so the first strobe comes 30 ns later and 0.016 mV off
       ("First Strobe of the Trim Search"). The search takes 29 cycles
       once started.
     - logic bench (longest search), trim benches
   * - 30
     - The 1 mA eye over mismatch rose to 20.13% at typ after the core got
       the ports of the trim loop. The new track changed the order of the
       devices in the extracted netlist, and ngspice draws mismatch in
       netlist order, so the same seeds drew new samples on a design 0.28%
       under the limit. Run apart, the comparator's series resistors added
       0.08% and the port 0.01%.
     - moderate
     - Rl clamps of 22.5 um and Rf clamps of 140 um let the output leave
       limiting sooner (18.7 to 19.2% over the same eight seeds, 18.7 to
       19.0% over eight more), at a cost of 10 to 15% of bandwidth and of
       the mid rungs of the range ladder ("1 mA Eye over Mismatch after
       the Comparator's Series Resistors").
       A layout edit can still re-draw every sample, because the device
       order is not fixed.
     - row pwd_1ma_mismatch
   * - 31
     - Cold at 1.32 V the TIA loop at 0.5 mA kept 48.2 degrees at fast, and
       the locked fast corner is hot.
     - serious
     - Rf clamps of 22 fingers, Cl behind a 1.2 kOhm nulling resistor, Cf
       of 65 fF.
     - rows pm_tia_0_cold and pm_tia_500u_cold
   * - 32
     - The documents gave the 1 mA eye as met with typical transistors, but at
       1.08 V it gives 23.6 to 24.0% at every temperature.
     - minor
     - Documents say where it misses. The row stays out of reach.
     - row pwd_1ma (pending)

6 Comparator Offset Cancelled in the Search
===========================================

The search ends within half a DAC step of the comparator's trip point
referred to the output, so the comparator's own offset (0.56 mV sigma against
a step of about 1 mV) takes some mismatch samples of the shifted searches past
one step. The proposed change gives ltia_comp a comp_swap input that crosses
its inputs behind the 2 kOhm series resistors, and runs two searches, the
second with the inputs crossed and comp_out read inverted. The two end codes
a and b are combined in half steps, with the centring unit kept on after the
search when a + b is odd, so the comparator's offset cancels. The search
grows from 29 to about 58 clk cycles.

The change was reviewed before it was built, by a reviewer with no part in
it, given only the specification, the plan and the change. The reviewer ran a
Python model of the quantiser and search (20,000 samples with comparator
offset, noise, majority votes, DAC nonlinearity and centring error) and short
plain ngspice decks of a transmission gate and the input pair at tt and ss.
No transistor run of the changed comparator was made. The findings are listed
in the next table. The change is not yet built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - trim_code = floor((a + b) / 2) is a full step off whenever a + b is
       odd. With a 1 mV step, -10.04 mV of offset and +0.45 mV at the
       comparator (a = 21, b = 22) it leaves +0.96 mV, against +0.46 mV for
       the single search. 25% of modelled samples end over one step.
     - serious
     - trim_code = (a + b + 1) >> 1 and the half bit = (a + b) & 1, derived
       from the direction in which the DAC moves the output (0 of 20,000
       samples over one step, 99th percentile 0.58 step).
     - logic bench cases with odd and even sums and both signs of
       comparator offset
   * - 2
     - If comp_swap changes on the edge that registers the last strobe of
       search A and the inversion uses its new value, A's last bit flips
       (1.9% of samples over one step, worst 1.41 steps).
     - moderate
     - Register the swap state with each strobe, change comp_swap only
       after the last vote of A is stored.
     - logic bench case with the last vote at 3 to 2
   * - 3
     - A search that clips at code 0 or 63 does not cancel the offset
       (-31.8 mV with -1.0 mV at the comparator ends at -0.80 mV). The
       shifted searches come within about 1 mV of a rail for a sample whose
       own offset is 10.5 mV in the direction of the shift.
     - minor
     - Print a and b and flag a rail hit; the datasheet's half-step bound
       excludes rail codes.
     - trim benches
   * - 4
     - The model makes three of six samples between 1.0 and 1.1 steps
       unlikely (0.07%) if the comparator's offset alone were the cause. A
       cause shared by both searches (centring unit, DAC steps near codes
       11 and 52, settling) would not be removed by the swap.
     - moderate
     - Before building, print each sample's trip point in the macro beside
       its residual; if the residual less the trip point exceeds half a
       step, the cause lies elsewhere.
     - trimshift_mismatch with the trip points
   * - 5
     - The change assumes 0.24 mV rms of noise at the comparator, the plan
       budgets 0.8 mV. At 0.8 mV, 2.5 to 4.5% of samples end over one step
       even with the fix of finding 1.
     - moderate
     - Take the noise from .noise at the comparator's gates with the series
       resistors and gate capacitance, and size the bench's injected noise
       from the same run.
     - trim benches
   * - 6
     - Each resistor node carries two open gates (21 fF each at tt). At the
       crossover wRC is only 0.12, so the added capacitance loads outp and
       outn directly, about 21% of the 100 fF load, where the 1 mA eye has
       little margin.
     - moderate
     - Smaller gates (the settling constants are 0.7 to 0.8 ns against
       10 ns), and bandwidth, every loop margin and the eye rerun on the
       extracted core.
     - rows bandwidth, pm_tia_0, pwd_1ma and pwd_1ma_mismatch
   * - 7
     - If comp_swap is left unconnected and the inversion is missing,
       search B repeats search A and the design silently falls back to the
       present search, which still meets the 4 mV row.
     - moderate
     - The trim bench prints a and b and fails where (a - b) times the step
       over two differs from the comparator's trip point by more than one
       step; a planted fault ties comp_swap low.
     - trim benches, planted fault
   * - 8
     - The power and channel benches also run the search and grow with it,
       beyond the 70% more CPU of the trim benches.
     - moderate
     - A majority of three in both searches (about 42 cycles) keeps the
       99th percentile at 0.64 step with 0.24 mV of noise, but not at
       0.8 mV. A pair twice as large does not rescue the sample at
       -1.03 mV, so the swap stays the choice.
     - CI time
   * - 9
     - trim_code[6] as the half bit makes the 7-bit value jump (0x40 lies
       next to code 0). trim_half and comp_swap need reset values,
       trim_in[6] a tie at integration, and trim_start, trim_load and
       trim_done must treat the gap between the searches as part of the
       search.
     - minor
     - A 7-bit half-step code N = a + b, with DAC code (N + 1) >> 1
       clamped at 63 and the half bit N & 1; reset values 0; the gap held
       as searching.
     - logic bench, reset test in Icarus

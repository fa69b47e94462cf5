.. ============================================================================
.. datasheet.rst : LTIA hard macro datasheet
.. ============================================================================

=====================================================
LTIA Burst-Mode Limiting TIA for IHP SG13G2, Datasheet
=====================================================

1 Description
=============

LTIA is a hard macro for the receiver of an optical link that carries burst
traffic. It is a fully differential limiting transimpedance amplifier of
5 kOhm for 250 Mbit/s on IHP SG13G2, built from sg13_lv devices at 1.2 V.
A two-stage Cherry-Hooper TIA with rppd feedback and load resistors (Rf and
Rl) converts the photodiode current into a differential voltage.
Anti-parallel diode-connected NMOS pairs across every Rf and Rl limit the
swing of strong bursts. Cf across each Rf, and Cl across each Rl behind a
1.2 kOhm nulling resistor, compensate the TIA loop over the whole supply and
temperature range, with the clamps off or conducting. A Class AB transconductor, in which M6 mirrors M4 by
R = 1/9 and M9 sources cross-coupled current by K = 7, moves second-stage
bias from the side that has too much to the side that is starving. In a
1 mA burst the starving M4 keeps at least 74 uA at typ and 119 uA at fast,
but only 6 uA at slow (section 8). No gain-control loop is used, so a
packet needs no preamble.

A common-mode feedback amplifier holds the common mode of the second-stage
gates against a replica reference. A V_GS/R bias cell feeds every block and
holds a 6-bit current DAC of 0.2 uA a step (1 mV at the output). At power-up
a successive-approximation search, clocked from outside, reads the sign of
the output offset with a StrongARM comparator and sets the DAC code, which
can be read and overridden at pins.

The blocks and their connections are shown below.

::

    inp ──┬────────────── ltia_core ──────────────┬── outp
          │  M1 pair on split tails, M2 loads,    │
    inn ──┤  M4/M5 stage, Rf/Rl + clamps,         ├── outn
          │  Class AB M6/M7/M9                    │
          │   ↑ vbn      xp, xn ↓     ↑ vb5       │
          │           ltia_cmfb ───────┘          │
          │   ↑ vcmref                            │
          └── ltia_bias (V_GS/R, vcmref, DAC) ◄───┼── trim_code[5:0]
                                                  │
                  ltia_comp (StrongARM) ◄─────────┘ (connected only while trimming)
                      │ comp_out           ↑ comp_clk, comp_en
                  ltia_trim (logic) ◄── clk, rst_n, trim_start, trim_load, trim_in[5:0]

The core ltia_core (TIA, clamps and transconductor) is drawn in Magic and
measures 98.2 um by 206.0 um (20,237 um2). The picture below is drawn from
its GDS (doc/plots/ltia_core_layout.png).

.. image:: plots/ltia_core_layout.png
   :width: 200px

2 Key Parameters
================

The key parameters are given in the following table, over the three corners
of the specification (typ: tt, 1.20 V, 27 C; slow: ss, 1.08 V, -20 C, wcs
passives; fast: ff, 1.32 V, 85 C, bcs passives). Every figure comes from
the clean-clone CI run of commit 36fa8bd (``bash .ci/run``) on the extracted core unless noted. The minimum and maximum are the
extremes over the three corners, and the typical value is the typ corner.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Transimpedance at 10 uA, differential
     - 4.42
     - 5.00
     - 5.52
     - kOhm
   * - Bandwidth, -3 dB
     - 288
     - 345
     - 423
     - MHz
   * - Pulse-width distortion, 1 mA PRBS7 at +25 mV
     - 15.2
     - 18.7
     - 37.5 *
     - % UI
   * - Input noise, 100 kHz to 250 MHz (.noise)
     - 46.5
     - 52.6
     - 59.6
     - nA rms
   * - Output offset after trim, 24 samples at typ
     -
     -
     - 1.92
     - mV
   * - Phase margin of the TIA loop, 0 mA, comparator disabled, in reset or evaluating
     - 59.9
     - 62.1
     - 64.8
     - deg
   * - Quiescent power
     -
     - 6.00
     -
     - mW
   * - Start-up after 90% of the supply, DAC current included
     - 1.18
     - 1.29
     - 1.55
     - us
   * - Trim search from trim_start to trim_done
     -
     - 630
     -
     - ns
   * - Core area (ltia_core, drawn)
     -
     - 20,237
     -
     - um2

3 Ports
=======

The ports of the macro are listed below. Every port is in the vdd domain
(1.08 to 1.32 V), and digital pins are 1.2 V CMOS levels, switching at half
the supply.

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 40

   * - Port
     - Dir
     - Level
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - supply and ground of every block
   * - inp, inn
     - in
     - analog, near 0.5 V
     - photodiode anode and cathode; photocurrent enters inp and leaves inn
   * - outp, outn
     - out
     - analog, 0.49 to 0.61 V common mode
     - differential output into the next stage (100 fF each), which slices
       it at +25 mV
   * - clk
     - in
     - CMOS
     - trim clock, 50 MHz
   * - rst_n
     - in
     - CMOS
     - asynchronous reset of the trim logic, active low
   * - trim_start
     - in
     - CMOS
     - starts a search; ignored while trim_load is high or a search runs
   * - trim_load
     - in
     - CMOS
     - while high and no search runs, trim_in is loaded into the code
   * - trim_in[5:0]
     - in
     - CMOS
     - override code
   * - trim_code[5:0]
     - out
     - CMOS
     - code of the DAC, 32 after reset
   * - trim_done
     - out
     - CMOS
     - high once a search has ended, low during a search and after reset

The logic ltia_trim is synthesised with sg13g2_stdcell and joins the analog
part at the macro's edge. Its pin timing is given below in periods of clk
(20 ns at 50 MHz).

.. list-table::
   :header-rows: 1
   :widths: 16 40 30

   * - Pin
     - Requirement
     - Reason
   * - clk
     - 50 MHz, 100 ps edges
     - the front end settles for 10 ns before each strobe
   * - trim_start
     - high for 1 ns or more; rising edges 4 cycles apart or more
     - the pulse sets a capture flop asynchronously
   * - trim_in
     - stable from 1 cycle before to 1 cycle after the fall of trim_load
     - trim_in passes two flops beside the synchroniser of trim_load
   * - trim_code, trim_done
     - change within 2 ns of a rising clk edge
     - output delay of the flow's constraints
   * - search
     - 29 cycles once started, 32 cycles (640 ns) from the pin at most
     - a free cycle after comp_en rises and after each of the 14 strobes

4 Operating Conditions
======================

The macro is specified under the conditions of the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - photodiode capacitance, each input to ground
     -
     - 0.5
     -
     - pF
   * - series resistance of each pad
     -
     - 20
     -
     - Ohm
   * - load on each output
     -
     - 100
     -
     - fF
   * - peak photocurrent of a packet
     - 0
     -
     - 1
     - mA
   * - DC photocurrent for the output tracks' electromigration limit
     -
     -
     - 0.5
     - mA
   * - clk
     -
     - 50
     -
     - MHz

5 Electrical Characteristics
============================

The figures below come from the clean-clone CI run of commit 36fa8bd
(``bash .ci/run``, ``signoff run signoff/ltia.toml``) on the extracted core,
with ltia_cmfb, ltia_bias and ltia_comp as schematics. The schematic column
is the core's schematic without wire loads, from ``signoff sim
signoff/ltia.toml tz ac eye noise loop power startup --corner typ,slow,fast
--samples 0 --schematic`` at the same commit. Mismatch rows draw fixed seeds
at typ only. A value marked with an asterisk misses its limit, and
signoff/pending gives the reason. Where a margin is unbounded the loop has no
gain above one (section 8).

.. list-table::
   :header-rows: 1
   :widths: 34 12 22 22 10

   * - Figure
     - Limit
     - Extracted: typ, slow, fast
     - Schematic: typ, slow, fast
     - Bench
   * - channel: power-up, trim, 10 uA, 1 mA and 10 uA packets (bit errors)
     - 0
     - 0, 0, 0
     - not run
     - channel
   * - channel: residual after its own search, +1 uA at the input (DAC steps)
     - 1 max
     - 0.46, 0.41, 0.27
     - not run
     - channel
   * - transimpedance at 10 uA (kOhm)
     - 4.0 to 6.0
     - 5.00, 5.52, 4.42
     - 5.00, 5.52, 4.42
     - tz
   * - same over 8 mismatch samples at typ (kOhm)
     - 4.0 to 6.0
     - 4.96 to 5.02
     - not run
     - tz
   * - bandwidth (MHz)
     - 180 min
     - 345, 288, 423
     - 390, 338, 455
     - ac
   * - pulse-width distortion, 1 mA (% UI)
     - 20 max
     - 18.7, 37.5 *, 15.2
     - 16.4, 33.5 *, 13.3
     - eye
   * - same over 8 mismatch samples at typ (% UI)
     - 20 max
     - 18.51 to 19.03
     - not run
     - eye
   * - input noise (nA rms)
     - 250 max
     - 52.6, 46.5, 59.6
     - 50.4, 44.4, 57.1
     - noise
   * - output offset after trim, 24 samples at typ (mV)
     - 4 max
     - 1.92 worst
     - not run
     - trim
   * - output offset before trim, sigma of 24 samples (mV)
     - printed
     - 1.22
     - not run
     - trim
   * - trimmed offset at slow and fast, no mismatch (mV)
     - 4 max
     - 0.52, 0.42
     - not run
     - trim
   * - residual after +4 and -4 uA at the input (DAC steps)
     - 1 max
     - 0.32 and 0.68, 0.03 and 0.03, 0.41 and 0.41
     - not run
     - trimshift
   * - same over 6 mismatch samples at typ, the larger of the two (DAC steps)
     - 1 max
     - 0.49 to 1.03 *
     - not run
     - trimshift_mismatch
   * - TIA loop margin, 0 mA, worst of comparator disabled, in reset and evaluating (deg)
     - 55 min
     - 62.1, 64.8, 59.9
     - 67.8, 70.9, 65.1
     - loop
   * - TIA loop margin, 0 mA, comparator evaluating (deg)
     - 55 min
     - 65.9, 67.8, 64.3
     - 70.6, 73.1, 68.4
     - loop
   * - comparator latch where that margin is taken, difference over the supply
     - 0.8 min
     - 1.00, 1.00, 1.00
     - 1.00, 1.00, 1.00
     - loop
   * - TIA loop margin, 0.5 mA DC (deg)
     - 55 min
     - 93.4, unbounded, 75.1
     - 97.2, unbounded, 79.7
     - loop
   * - TIA loop margin at 1.32 V and -20 C, 0 mA, worst comparator state (deg)
     - 55 min
     - 62.1, 63.4, 60.7
     - 68.4, 70.2, 66.7
     - loop
   * - TIA loop margin at 1.32 V and -20 C, 0.5 mA DC (deg)
     - 55 min
     - 69.6, 86.8, 62.0
     - 73.8, 90.7, 66.2
     - loop
   * - CM loop margin, 0 mA (deg)
     - 55 min
     - 82.2, 84.6, 79.7
     - 82.9, 85.3, 80.4
     - loop
   * - CM loop margin, 0.5 mA DC (deg)
     - 55 min
     - 93.2, unbounded, 87.1
     - 93.4, unbounded, 87.5
     - loop
   * - trim loop margin, 0 mA (deg)
     - 55 min
     - 95.9, 94.5, 96.3
     - 97.4, 96.1, 97.9
     - loop
   * - trim loop margin, 0.5 mA DC (deg)
     - 55 min
     - unbounded, unbounded, unbounded
     - unbounded, unbounded, unbounded
     - loop
   * - quiescent power (mW)
     - 7.5 max at typ
     - 6.00 at typ
     - 6.00, 5.40, 6.40
     - power
   * - comparator offset, sigma of 24 samples at typ (mV)
     - 1 max
     - 0.56
     - the same cell
     - comp
   * - comparator decision at 0.40 to 0.72 V (ns)
     - 8 max
     - 4.90, 7.29, 4.69
     - the same cell
     - decision
   * - comparator trip point with 5 fF more load on one input (mV)
     - 1 max
     - 0.18, 0.17, 0.18
     - the same cell
     - decision
   * - start-up, DAC current included (us)
     - 5 max
     - 1.29, 1.18, 1.55
     - 1.29, 1.18, 1.55
     - startup
   * - output common mode less vcmref after start-up (mV)
     - 40 max
     - 1.1, 7.3, 4.3
     - 1.1, 7.3, 4.3
     - startup
   * - output common mode less vcmref, 8 mismatch samples (mV)
     - 40 max
     - 7.8 worst
     - not run
     - tz
   * - RK, 0 mA
     - 0.82 max
     - 0.751, 0.682, 0.814
     - the same
     - classab
   * - RK, 0.5 mA DC
     - 0.82 max
     - 0.785, 0.639, 0.933 *
     - the same
     - classab
   * - RK over 8 mismatch samples at typ, 0 and 0.5 mA
     - 0.82 max
     - 0.779, 0.798 worst
     - not run
     - classab
   * - pulse-width distortion, 1.5 mA (% UI, stretch)
     - 20 max
     - 19.4, 40.2, 15.6
     - not run
     - overload
   * - dynamic range (dB, stretch)
     - 74 min
     - 51.6, 52.7, 58.5
     - not run
     - range
   * - least I_D4 of the starving side in a 1 mA burst (uA)
     -
     - 74.5, 5.8, 118.6 (schematic)
     - 74.5, 5.8, 118.6
     - headroom
   * - model bandwidth against the transistors (%)
     - 10 max
     - 1.4, 2.2, 7.9
     -
     - model
   * - model Class AB cut-off against the bound (%)
     - 5 max
     - 0.6, 5.6 *, 2.1
     -
     - model
   * - trim logic: failures, unknown outputs after reset
     - 0
     - 0, 0
     -
     - trimlogic
   * - trim logic flow: violations, setup and hold slack (ns)
     - 0, 0 min, 0 min
     - 0, 0.288, 0.113
     -
     - flow

The distortion of each rung of the range ladder is given below in % of a
unit interval (range bench, the same CI run). A value of 100 means extra
crossings of the threshold or wrong bits. The ladder stops at 1.5 mA.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - 10 uA
     - 20 uA
     - 50 uA
     - 100 uA
     - 200 uA
     - 0.5 mA
     - 1 mA
     - 1.5 mA
   * - typ
     - 0.5
     - 12.5
     - 24.6
     - 31.6
     - 27.8
     - 20.3
     - 18.7
     - 19.4
   * - slow
     - 2.0
     - 15.9
     - 31.4
     - 41.8
     - 40.1
     - 35.6
     - 37.5
     - 40.2
   * - fast
     - 3.4
     - 9.8
     - 19.7
     - 22.2
     - 20.1
     - 16.5
     - 15.2
     - 15.6

The curves below are drawn by tools/plots.py (``make plots``). The
transimpedance, the eyes, the distortion and the noise density come from
``signoff sim signoff/ltia.toml ac eye noise range --corner typ,slow,fast
--samples 0 -j 2`` at commit 3ec37a3, on the extracted core of an earlier
design with Rf clamps of 120 um and Rl clamps of 25 um, no resistor in
series with Cl and a ladder up to 3 mA. They were not drawn again for the
present design, whose figures are in the tables above. The transimpedance against frequency is shown first at the
three corners.

.. image:: plots/ltia_transimpedance.png
   :width: 420px

The eyes of the 1 mA packet (eye bench) and of the 10 uA packet (first rung
of the range ladder, code 32) at typ are folded over two unit intervals with
the +25 mV threshold.

.. image:: plots/ltia_eye_1ma.png
   :width: 420px

.. image:: plots/ltia_eye_10ua.png
   :width: 420px

The distortion of the range ladder against peak photocurrent is drawn next,
with the 20% limit. A value of 100 marks extra crossings of the threshold.

.. image:: plots/ltia_distortion.png
   :width: 420px

The input-referred noise density from 100 kHz to 250 MHz, with the
integrated noise in the legend, is drawn below.

.. image:: plots/ltia_noise_density.png
   :width: 420px

The least M4 current of the two halves against DC photocurrent shows the
Class AB transconductor at work. It is drawn at the three corners beside the
ideal-mirror bound of equation 12 at R = 1/9, K = 7 and N = 21/8 (2.09, 2.09
and 2.03 mA), with the least current of the 1 mA burst marked. It comes from
the headroom bench on the schematic (``signoff sim signoff/ltia.toml headroom
--corner typ,slow,fast --samples 0 --schematic`` at commit 1d448a7, the
earlier clamps), because that bench finds its devices by their schematic
names. With the present design the least current in the burst is 74.5, 5.8
and 118.6 uA (same bench in the clean-clone CI run of commit 36fa8bd). The quiescent M4
current is the same on both (1507.2 uA extracted and 1507.3 uA schematic at
typ). A DC sweep is kinder than a burst: at typ the starving M4 keeps
650 uA at 1 mA DC but 63 uA in the 1 mA burst. At the bound it still
carries 201 uA at typ and 320 uA at fast, and 3.5 uA at slow, where the
curve falls between 0.1 and 0.2 mA as the second stage saturates (section 8).

.. image:: plots/ltia_classab_id4.png
   :width: 420px

5.1 Class AB Transconductor against the Plain Design
----------------------------------------------------

The plain design is the same macro with M6, M7 and M9 removed from both
halves and M5 widened from 60 um to 240 um, so that I_D4 keeps its
quiescent value (1.508 mA at typ against 1.507 mA). It is a comparison
variant built by ``make plain`` from benches/plain/no_transconductor.patch,
not the product. Both designs were run as schematics at typ and slow
(``signoff sim benches/plain/plain.toml id4sweep eye overload loop --corner
typ,slow --samples 0 --schematic`` at commit 7866dcc), and their figures are
given in the following table beside the ideal-mirror bounds of "CMOS
Limiting Optical Preamplifiers Using Dynamic Biasing for Wide Dynamic
Range", equation 4 for the plain design and equation 12 for the Class AB
design, evaluated with the currents, R and K of the same run.
doc/plain_comparison.md gives the bias points of both.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (schematic)
     - Class AB typ
     - Plain typ
     - Class AB slow
     - Plain slow
   * - Ideal-mirror cut-off photocurrent (mA)
     - 2.08 (eq. 12)
     - 0.95 (eq. 4)
     - 1.97 (eq. 12)
     - 0.97 (eq. 4)
   * - Least starving I_D4 in a DC sweep to 1.5 mA (uA)
     - 381
     - 99
     - 22
     - 28
   * - DC photocurrent at which the starving M4 falls below threshold (mA)
     - above 1.5
     - above 1.5
     - 1.13
     - 1.12
   * - Pulse-width distortion at 1 mA (% UI)
     - 17.4
     - 28.3
     - 35.0
     - 60.3
   * - Pulse-width distortion at 1.5 mA (% UI)
     - 17.8
     - 48.9
     - 37.4
     - 70.6

At typ the transconductor keeps the starving M4 at 381 uA where the plain
design falls to 99 uA, and it cuts the distortion of a 1.5 mA packet from
48.9% to 17.8% of a unit interval. At slow both designs fall below threshold
near 1.1 mA DC, because the starving output rises to about 0.98 V and M9 and
M5 leave saturation there (section 8), so the Class AB design's cut-off lies
well under its bound. Its gain at slow shows in the transient, where the
1 mA distortion falls from 60.3% to 35.0%. In the DC sweep the plain design's
starving M4 stays above threshold past its bound of equation 4 at both
corners. The sweep lets the common-mode loop settle at every step, while
within a packet the loop (crossover near 8 MHz) cannot follow, so the
packets' distortion is the better comparison of the two designs.
The starving I_D4 of both designs at typ is drawn below with the two bounds
(benches/plain/compare.py, same run).

.. image:: plots/ltia_plain_id4.png
   :width: 420px

6 Trim Procedure
================

The output offset is trimmed once after power-up, with no light on the
photodiode, in the following steps.

1. Apply vdd and wait at least 1.7 us after it passes 90% before step 3. The
   DAC current settles last, 1.29, 1.18 and 1.55 us after the supply passes
   90% at typ, slow and fast (start-up bench with the DAC probe, ``signoff
   sim signoff/ltia.toml startup`` at commit 8be74c1, extracted core). The
   channel bench starts its search at exactly that wait.
2. Hold rst_n low for at least one clk period with clk running, then release
   it. trim_code is 32 and trim_done is low.
3. Pulse trim_start high for at least 1 ns with trim_load low. The search
   begins within three clk edges.
4. The search raises comp_en, waits one clk cycle for the outputs to settle
   from the comparator's connection, strobes the comparator on falling clk
   edges, and sets bits 5 to 0 in turn, bits 1 and 0 by the majority of five
   strobes. It takes 29 cycles once started and at most 32 cycles (640 ns)
   from the pin.
5. trim_done rises, comp_en falls and the comparator draws no current.
   trim_code holds the result until the next search or reset.

To override the code, drive trim_in and hold trim_load high while no search
runs. The code follows trim_in two to three cycles later and is held after
trim_load falls, if trim_in stays stable from one cycle before to one cycle
after that fall. trim_start is ignored while trim_load is high or a search
runs.

While comp_en is high, one more DAC unit sinks 0.2 uA from inn alone and
raises the output by half a step, so the search ends at the code whose output
lies nearest zero, within half a step either way before noise. The unit
leaves when comp_en falls. At fast this moves the output by up to 6.8 mV for
about 2 ns, and the output is within 0.2 mV of its final value 2 ns after
trim_done (the trim deck of ``signoff sim signoff/ltia.toml trim --corner
fast --samples 0`` at commit 7c94ca6, run again with comp_en and the output
written out, extracted core). The first packet may follow trim_done after
10 ns. With noise a single comparison near the best code can fall either
way, so one search ends within one step of the best code. With no mismatch
the offset at code 32 is half a step below zero, so the trimmed offset is
about half a step (+0.52 mV at typ, +0.45 mV at fast, trim bench at the same
commit). Without mismatch the comparator in the macro trips within 0.12 mV of
zero at codes 32 and 48 at every corner, so the search ends within half a
step of its trip point. The comparator's own offset (0.56 mV sigma) moves
that trip point, and with it the trimmed offset, so a sample whose
comparator is two sigma off ends about one step from the best code
("Comparator Trip Point in the Macro", sections 3 and 4).

The output offset of the 24 mismatch samples at typ before and after the
search is drawn below (``signoff sim signoff/ltia.toml trim --corner typ
-j 3`` at commit 76c833c, extracted core). The worst after trim is 1.13 mV,
and the spread before it is 1.17 mV sigma (-1.85 to +2.25 mV). The
clean-clone CI run of commit 36fa8bd, with the comparator's series resistors,
the settling cycle of the search and the present core, gives 1.92 mV worst
after trim and 1.22 mV sigma before it. The trim bench
injects one seeded noise value a clock period while the search runs, sized so
that each strobe sees the integrated output noise of a .noise run, which is
an estimate.

.. image:: plots/ltia_trim_offset.png
   :width: 420px

comp_out is valid only at the search's read, 29.6 ns after each strobe.
Close to the trip point it can pulse within the first few nanoseconds after a
strobe.

The comparator reads the outputs through the loads that the chip puts on
outp and outn, and unequal loads move its trip point. The loads of outp and
outn must be matched within 5 fF. 5 fF more on one input moves the trip
point by 0.47, 0.39 and 0.49 mV at typ, slow and fast (row
comparator_load_skew, ``signoff sim signoff/ltia.toml decision`` at commit
76c833c, ltia_comp schematic with 2.75 kOhm sources), which the trimmed
offset carries.

7 Use in a Chip Simulation
==========================

The macro is simulated as transistors in ngspice or as a real-number model
in a SystemVerilog simulator.

.. list-table::
   :header-rows: 1
   :widths: 34 50

   * - File
     - Contents
   * - spice/ltia.sp
     - the four cells wired as the macro (subcircuit ltia)
   * - build/pex/ltia_core.spice
     - extracted core (``make extract``), capacitance only, fingers merged
   * - build/spice/ltia_cmfb.spice, ltia_bias.spice, ltia_comp.spice
     - schematics of the undrawn cells (``make netlists``)
   * - rtl/ltia_trim.sv
     - trim search, synthesisable SystemVerilog
   * - build/rtl/ltia_trim.vvp
     - the same compiled for d_cosim (``make rtl``)
   * - model/ltia_model.sv
     - real-number model of the macro, containing ltia_trim

For a transistor simulation, include the four cell netlists (the extracted
core from ``make extract`` or its schematic from ``make netlists``) and
spice/ltia.sp, and load the kit's corner libraries of ngspice (cornerMOSlv.lib
with mos_tt, mos_ss or mos_ff, cornerRES.lib and cornerCAP.lib with res_ and
cap_ typ, wcs or bcs) with the kit's OSDI models psp103 and r3_cmc. The trim
logic runs in d_cosim with Icarus (simulation="ivlng" on
build/rtl/ltia_trim.vvp from ``make rtl``), with explicit bridge delays and
the kit's standard cells between the bridges and the macro, as
benches/parts/trim_logic.sp does.

For the model, compile model/ltia_model.sv with rtl/ltia_trim.sv and give it
the parameters that ``signoff sim signoff/ltia.toml model --corner CORNER``
writes to model_params.svh in its run folder (benches/model/eye_tb.sv shows
the instance). Its input i_pd is the differential photocurrent in A and its
output v_out the differential output in V. The parameters include the
comparator's offset, its delay at 1 mV and its regeneration time constant,
fitted from the decision deck at the macro's output common mode. The trim
logic's self-checking testbench (benches/logic/ltia_trim_tb.sv) drives the
model through its pins and shows a search with its comparator pins
(comp_clk, comp_en, comp_out).

8 Limits of This Release
========================

The following rows of the specification and of the plan are not met by this
release. signoff/pending lists each with its figure and cause.

* Pulse-width distortion at 1 mA peak misses 20% at the slow corner
  (37.5% on the extracted core). At 1.08 V and -20 C the Rf clamps drop
  0.5 V and the output common mode is 0.61 V, so the second stage saturates
  at the top of its swing from about 200 uA and falls out of saturation
  slowly. It also misses at 1.08 V with typical transistors at every
  temperature, and with slow transistors at 85 C, because the same headroom
  runs out at the low supply.
* The searches with +4 uA and -4 uA at the input end within one DAC step at
  every corner, but over six mismatch samples one ends 1.03 steps from
  zero, because the search ends within half a step of the comparator's
  trip point and the comparator's offset (0.56 mV sigma) reaches twice that.
  Cancelling the offset by a second search with the comparator's inputs
  swapped has been reviewed and is not built.
* The range ladder misses 20% between 50 uA and 0.5 mA at typ (up to 31.6%
  at 100 uA), from 50 uA at slow and at 100 and 200 uA at fast, so the
  dynamic range (a stretch row) is 51.6 to 58.5 dB against 74 dB. These
  unclamped rungs fall like the linear step response of the closed loop,
  which the loop rows at 55 degrees keep from being faster.
* The measured RK at 0.5 mA DC is above 0.82 at fast (0.933), and RK
  with no photocurrent reaches 0.843 at fast in mismatch. RK stays under 1
  everywhere that was run, and the common-mode loop holds I_D4.
* The model's Class AB cut-off falls 5.6% under the ideal-mirror bound at
  slow, because RK measured on the transistors there is 0.682 against the
  0.778 of R = 1/9 and K = 7.
* At slow with 0.5 mA DC the TIA loop and the common-mode loop have no gain
  above one (DC return ratios 0.45 and 0.30), because the input pair is
  fully steered at 0.56 mA of I_D2 and the clamps take the second stage's
  gain. Their margins print as unbounded and say only that the loops cannot
  oscillate there. The stage-1 trim loop at 0.5 mA has no gain above one at
  any of the three corners (0.96, 0.62 and 0.90). The rows at 0 mA are the
  ones these loops earn.
* The stage-1 trim loop crosses over at 6.7 to 10.5 MHz, at the common-mode
  loop's crossover rather than a decade below it. Each keeps at least 79
  degrees with the other closed. Their interaction in large signals was not
  simulated.
* A continuous DC photocurrent above 0.5 mA holds more than 2.4 mA in the
  output tracks of the heavy side, over the kit's limit for electromigration
  at 105 C (plain ngspice operating point at slow, schematic).
* A layout edit that changes the order of the devices in the extracted core
  draws new mismatch samples from the same seeds, so figures over mismatch
  move between releases by the spread of their samples as well as by the
  design.

.. ============================================================================
.. crossed_corners.rst : benches at the crossings of the operating range
.. ============================================================================

==========================
LTIA Crossed Corners
==========================

1 Conditions
============

The locked corners join slow process with low supply and cold, and fast
process with high supply and hot. The crossings below take the rest of the
specification's range (1.08 to 1.32 V, -20 to 85 C) and set the passives
against the transistors. The slow corner of the locked limits is already
ss at 1.08 V and -20 C, so it is not repeated here.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 14

   * - Crossing
     - Process
     - Supply (V)
     - Temp (C)
     - Passives
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_hot_high
     - ss
     - 1.32
     - 85
     - wcs
   * - ss_bcs
     - ss
     - 1.08
     - -20
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - sf
     - sf
     - 1.20
     - 27
     - typical
   * - fs
     - fs
     - 1.20
     - 27
     - typical

2 Results
=========

Each block's shortest benches ran once at every crossing, outside CI, on
the design with R = 1/9 and the comparator of the larger input pair. The
core's benches ran with ``signoff sim benches/crossed/crossed.toml tz ac
noise loop classab startup eye --corner`` (the six crossings, no mismatch)
and the comparator's with ``signoff sim benches/crossed/crossed.toml comp
decision`` in the same way, which together are ``make crossed``. The eye
bench ran again after the comparator's gates were halved
("Comparator Load and the Rebound at Fast"), and its row gives that run.
The comparator's rows are from the gates of twice the present width. The core is
the extracted layout and the other cells are schematics. The figures were
read from the values.csv and run logs of those runs. Where a row has several
values at one crossing (the decision time over 0.40, 0.56 and 0.72 V of
common mode), the worst is given. Values that miss their limit are marked
with an asterisk.

.. list-table::
   :header-rows: 1
   :widths: 22 12 9 9 9 9 9 9

   * - Figure (bench)
     - Limit
     - ff_hot_low
     - ss_hot_high
     - ss_bcs
     - ff_wcs
     - sf
     - fs
   * - transimpedance, kOhm (tz)
     - 4.0 to 6.0
     - 4.41
     - 5.50
     - 4.52
     - 5.35
     - 5.01
     - 4.99
   * - bandwidth, MHz (ac)
     - 180 min
     - 389
     - 299
     - 363
     - 304
     - 326
     - 328
   * - input noise, nA rms (noise)
     - 250 max
     - 59.7
     - 58.4
     - 46.8
     - 60.6
     - 52.5
     - 52.9
   * - TIA margin at 0 mA, deg (loop)
     - 55 min
     - 58.0
     - 56.9
     - 58.4
     - 57.5
     - 57.3
     - 57.3
   * - TIA margin at 0.5 mA, deg (loop)
     - 55 min
     - 107.3
     - 92.3
     - unbounded
     - 96.1
     - 105.3
     - 85.8
   * - CM margin at 0 mA, deg (loop)
     - 55 min
     - 83.8
     - 82.7
     - 92.3
     - 81.4
     - 81.7
     - 82.5
   * - CM margin at 0.5 mA, deg (loop)
     - 55 min
     - 93.7
     - 91.8
     - unbounded
     - 93.5
     - 95.8
     - 90.8
   * - RK at 0 mA (classab)
     - 0.82 max
     - 0.751
     - 0.764
     - 0.660
     - 0.848 *
     - 0.747
     - 0.756
   * - RK at 0.5 mA (classab)
     - 0.82 max
     - 0.771
     - 0.827 *
     - 0.639
     - 0.996 *
     - 0.710
     - 0.839 *
   * - start-up, us (startup)
     - 5 max
     - 1.06
     - 0.98
     - 0.60
     - 1.14
     - 0.72
     - 0.84
   * - output CM less vcmref after start-up, mV (startup)
     - 40 max
     - 1.5
     - 0.0
     - 9.3
     - 6.3
     - 1.6
     - 0.6
   * - comparator decision, ns (decision)
     - 8 max
     - 4.29
     - 5.60
     - 6.60
     - 4.45
     - 4.99
     - 4.44
   * - distortion at 1 mA, % UI (eye)
     - 20 max
     - 19.2
     - 21.6 *
     - 34.8 *
     - 18.4
     - 21.7 *
     - 18.2
   * - largest rebound less threshold, mV (eye)
     -
     - -10.1
     - -12.0
     - -19.0
     - -1.9
     - -14.8
     - -16.7

Every bench ran to its end at every crossing, the comparator offset bench
included (no mismatch, trip point within 0.4 uV of zero), and no 1 mA
packet had a wrong bit.

3 Failures
==========

Two rows miss at the crossings, and both already miss at a locked corner
and stand in signoff/pending.

* The 1 mA distortion misses with slow NMOS at either supply (ss_hot_high
  21.6%, ss_bcs 34.8%) and at sf (21.7%). It is the same slow fall out of
  saturation that gives 39.8% at the slow corner ("Saturation of the Second
  Stage at the Slow Corner"). It is worst at ss_bcs, where slow transistors
  at 1.08 V meet low passive values. Typical transistors at 1.08 V miss as
  well, at every temperature (23.6 to 24.0% on the present design,
  ``signoff sim signoff/ltia.toml eye --corner typ --at vdd=1.08 --at
  temp=-20,27,85``), because the second stage runs out of headroom at the
  low supply whatever the process.
* RK at 0.5 mA reaches 0.996 at ff_wcs, and RK with no photocurrent 0.848
  there. With R = 1/9 the measured RK at fast is 0.814 and 0.925, and the
  crossing adds the wcs resistors. The CM loop keeps 93.5 degrees of margin
  at 0.5 mA at ff_wcs, and start-up ends 6.3 mV from vcmref, so the bias
  does not run away, but RK at 0.5 mA stands within 0.4% of 1.

The rebound after a strong packet comes within 1.9 mV of the threshold at
ff_wcs. The comparator decides within 6.6 ns at every crossing, and its
idle current before the first strobe is at most 69 nA (ff_wcs). No block
stopped working, so no crossing was added as a row of its own. The locked
corners stay as they are.

4 TIA Loop over the Whole Range
===============================

The locked fast corner pairs the high supply with 85 C, and the crossings
above pair it with hot or with wcs passives, so none of them holds the TIA
loop cold at the high supply, where it has the most gain. The rows
pm_tia_0_cold and pm_tia_500u_cold take both TIA margins at 1.32 V and
-20 C with each corner's transistors and passives ("TIA Margin at 0.5 mA,
Cold at the High Supply").

The loop was also run at every supply (1.08, 1.20 and 1.32 V) and
temperature (-20, 27 and 85 C) with tt, ss and ff transistors and their own
passives, and at 1.32 V and -20 C with the passives crossed (ff with typ and
wcs, tt with bcs and wcs, ss, sf and fs with bcs). These runs used a scratch
copy of the loop deck with the extracted core of the present design and the
comparator disabled, so they are screening figures. The least margins are
given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 18 26 26

   * - Runs
     - Conditions
     - Least margin at 0 mA (deg)
     - Least margin at 0.5 mA (deg)
   * - own passives
     - 27
     - 59.9 (ff, 1.32 V, 85 C)
     - 62.0 (ff, 1.32 V, -20 C)
   * - crossed passives, 1.32 V, -20 C
     - 7
     - 60.2 (ss, bcs)
     - 63.0 (fs, bcs)

With slow transistors at 1.08 V the loop at 0.5 mA has no gain above one,
and with typical transistors at 1.08 V it crosses over below 140 MHz with
at least 140 degrees.

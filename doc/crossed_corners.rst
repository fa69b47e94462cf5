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

Each block's shortest benches ran once at every crossing with
``make crossed`` (benches/crossed/crossed.toml, no mismatch), outside CI.
The core is the extracted layout and the other cells are schematics. The
figures were read from build/crossed/spec/values.csv of that run. Where a
row has several values at one crossing (the decision time over 0.40, 0.56
and 0.72 V of common mode), the worst is given. Values that miss their
limit are marked with an asterisk.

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
     - 4.40
     - 5.50
     - 4.52
     - 5.34
     - 5.01
     - 4.98
   * - bandwidth, MHz (ac)
     - 180 min
     - 391
     - 303
     - 369
     - 306
     - 331
     - 332
   * - input noise, nA rms (noise)
     - 250 max
     - 59.9
     - 58.6
     - 46.9
     - 60.8
     - 52.7
     - 53.0
   * - TIA margin at 0 mA, deg (loop)
     - 55 min
     - 57.8
     - 56.6
     - 57.7
     - 57.3
     - 56.9
     - 57.0
   * - TIA margin at 0.5 mA, deg (loop)
     - 55 min
     - 110.3
     - 96.0
     - unbounded
     - 110.4
     - 107.8
     - 89.8
   * - CM margin at 0 mA, deg (loop)
     - 55 min
     - 84.8
     - 84.4
     - 94.3
     - 83.2
     - 83.4
     - 84.1
   * - CM margin at 0.5 mA, deg (loop)
     - 55 min
     - 91.7
     - 90.5
     - unbounded
     - 89.4
     - 94.4
     - 89.7
   * - RK at 0 mA (classab)
     - 0.82 max
     - 0.689
     - 0.699
     - 0.608
     - 0.776
     - 0.683
     - 0.693
   * - RK at 0.5 mA (classab)
     - 0.82 max
     - 0.731
     - 0.771
     - 0.582
     - 0.911 *
     - 0.668
     - 0.780
   * - start-up, us (startup)
     - 5 max
     - 1.06
     - 0.98
     - 0.59
     - 1.13
     - 0.72
     - 0.84
   * - output CM less vcmref after start-up, mV (startup)
     - 40 max
     - 0.2
     - 1.6
     - 7.7
     - 8.3
     - 0.3
     - 0.7
   * - comparator decision, ns (decision)
     - 8 max
     - 3.57
     - 4.52
     - 5.07
     - 3.52
     - 3.93
     - 3.51
   * - distortion at 1 mA, % UI (eye)
     - 20 max
     - 19.2
     - 21.8 *
     - 35.6 *
     - 19.5
     - 21.6 *
     - 18.3
   * - largest rebound less threshold, mV (eye)
     -
     - -11.1
     - -12.2
     - -18.8
     - -3.0
     - -15.3
     - -16.8

Every bench ran to its end at every crossing, the comparator offset bench
included (no mismatch, trip point within 0.4 uV of zero), and no 1 mA
packet had a wrong bit.

3 Failures
==========

Two rows miss at the crossings, and both already miss at a locked corner
and stand in signoff/pending.

* The 1 mA distortion misses with slow NMOS at any supply (ss_hot_high
  21.8%, ss_bcs 35.6%) and at sf (21.6%). It is the same slow fall from the
  clamped level that gives 40.2% at the slow corner. It is worst at
  ss_bcs, where slow transistors at 1.08 V meet low passive values.
* RK at 0.5 mA reaches 0.911 at ff_wcs, above the 0.848 of the fast
  corner. Its cause at this crossing was not analysed apart from the fast
  corner's, where M6 and M9 sit at other drain voltages than M4 and M7.

The rebound after a strong packet comes within 3.0 mV of the threshold at
ff_wcs, against 3.9 mV at the fast corner. No block stopped working, so no
crossing was added as a row of its own. The locked corners stay as they
are.

====================================
balpfm design review of the plan
====================================

1. Scope
========

The plan of the channel was reviewed before any circuit was drawn, by
working concrete cases through it at the worst corner and recomputing its
budgets. A second reading of the plan against the specification added the
cases of section 3. The tables below keep each finding with its severity,
the fix that the design carries, and the test or run that covers it. A
finding marked *not yet covered* belongs to a part that is not built; it
stands in ``signoff/pending``.

Figures quoted here come from ``signoff sim`` runs of the schematic with
estimated wire loads (no layout is drawn yet). Each names its bench and
corner.

2. Findings of the first review
===============================

The first table lists the ten findings against the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The capacitor plan counted only the MIM plate. Comparator input,
       junctions, wiring and the charge lost a count move code 16 off
       120 fC, and code 0 at ss_cold cannot reach it.
     - serious
     - C(code) is the whole charge a count. The main plate was sized from
       the channel (11.7 um square) and the trim bits are single plates.
     - ``countcharge`` at every corner gives the charge a count at codes
       0, 16 and 31 (row ``trim_range``): 115.3 fC at code 0 at ss_cold
       and 126.6 fC at code 31 at ff_hot bracket 120 fC. ``function`` at
       every corner (rows ``function_tt`` and ``function``): -3.4 % at
       tt, -13.8 % at ss_cold, +9.7 % at ff_hot.
   * - 2
     - A calibration current steered to a dump in every gap leaves its
       park node at the dump level, and rejoining ``integ`` moves 23 to
       58 fC a gap.
     - serious
     - The calibration current enters through a replica of the
       direct-injection path, with its own 2 pF park node ``pc`` and a
       replica hold switch driven like the real one.
     - ``calcharge`` at tt, run by ``make review``: charge drawn from
       ``vrst`` plus the residue change against 100 nA x 80 us, +0.085 %.
       The photodiode path gives the same figure in ``function`` (row
       ``photo_charge``), -0.04 % at tt, so the two paths agree within
       0.13 %.
   * - 3
     - The self-biased comparator starves at ss, 1.62 V, 0 C with inputs
       near 0.9 V, and the crossing delay reaches 0.2 to 0.6 us.
     - serious
     - ``vth`` 0.75 V, ``vrst`` 1.05 V, ``vbdi`` 0.80 V, and LVT devices in
       the comparator and in the PMOS switches on ``integ``.
     - ``trip`` at every corner prints ``comparator_ua`` beside
       ``delay_ns`` (row ``trip_delay``): 11.8 ns with 1.87 uA at
       ss_cold.
   * - 4
     - A search that keeps a bit when the count exceeds the target
       truncates, and the gain budget comes to 2.7 %.
     - serious
     - Keep a bit above the target less half an LSB step (530 of 533.3).
     - Not yet covered: the trim search RTL and its bench are not built.
   * - 5
     - A comparator that decides late on a frozen ``integ`` fires during
       the read and the asynchronous clear, and a count is lost or
       corrupted.
     - serious
     - ``blank`` from 200 ns into the gap until its end holds off a new
       pulse, which fires when ``blank`` falls.
     - ``gaprace`` at tt, run by ``make review``: 2 nA, a 20 pA sink on
       ``integ``, and the level at the gap start swept so that the
       decision falls from the gap start to after its end; counts read
       must equal reset pulses (GAPRACE). ``function`` checks the same at
       100 nA at every corner (row ``counts_read``).
   * - 6
     - The dark bench started at the leakage balance, where the slope is
       zero by construction, and the default gmin adds about 1 pA a
       junction.
     - serious (verification)
     - ``integ`` starts at 0.80, 0.90 and 1.00 V with the photodiode node
       settled, and gmin is 1e-15 S.
     - ``dark`` at ff_hot, three starts (row ``dark``): 2.5 to 2.6 pA.
   * - 7
     - Parked charge returns as a burst, and slowly at low current, so a
       model that returns it at once is off by up to 1.4 % on the trip
       period.
     - serious for the agreement row
     - The model follows the exponential of the direct-injection NMOS.
     - Not yet covered: the model is not built.
   * - 8
     - The hold switch's closing charge does not cancel its opening
       charge, and appears only in normal mode.
     - minor
     - The replica hold switch leaves the same charge in calibration.
     - Covered in part: ``calcharge`` and ``function`` at tt agree on the
       charge removed, but the charge left a count by each switch is not
       yet measured on its own.
   * - 9
     - The first sinc2 reading after calibration spans a calibration
       frame and reads about 46 nA with 2 nA applied.
     - minor
     - A valid flag, low until two whole normal frames have passed.
     - Not yet covered: the decimator and the sequencer are not built.
   * - 10
     - The CI time estimate was about half the recount.
     - minor
     - Recounted; long benches run first with ``minutes`` set.
     - The time of each bench in one whole ``signoff run`` is recorded
       in ``runs/ci_times.txt``.

3. Cases of the second reading
==============================

The second table lists the cases that the second reading raised, with the
shortest run that showed each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 25 32

   * - No.
     - Failing case
     - Result
     - Fix
     - Test or run
   * - 1
     - At the low-capacitance corner code 31 leaves about 2 % before
       offset and mirror error, so a good part can end at a rail and
       raise ``cal_fail``.
     - held
     - The main plate was enlarged by about 2 % so that the two ends of
       the range have equal spare. ``cal_fail`` is to be raised from the
       count of a check frame at the final code; that part of the logic
       is not built yet.
     - ``countcharge`` at ss_cold and ff_hot (row ``trim_range``). Before
       the fix code 31 at ff_hot gave 123.4 fC, 2.8 % above 120 fC before
       any allowance. After it, the spare left after 2 % for offset and 1 %
       for the mirror is 1.1 % at ss_cold and 2.5 % at ff_hot, so a part at
       those allowances still trims; the plan's 2 % at each end is not
       reached at ss_cold and stands in ``signoff/pending``. With the
       comparator's measured offset sigma of 3.0 mV the offset allowance
       would be 3 %, and the spare at ss_cold would be gone.

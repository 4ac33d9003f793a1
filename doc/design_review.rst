====================================
balpfm design review of the plan
====================================

1. Scope
========

The plan of the channel was reviewed before any circuit was drawn, by
working concrete cases through it at the worst corner and recomputing its
budgets. A second reading of the plan against the specification added the
case of section 3, and a later review of the work planned for the drawn
core, the model and the logic added the findings of section 4. The tables
keep each finding with its severity, the fix that the design carries, and
the test or run that covers it. A finding marked *not yet covered* belongs
to a part that is not built; it stands in ``signoff/pending``.

Figures quoted in sections 2 to 4 come from ``signoff sim`` runs made
when each finding was closed, with the four drawn leaves of the core
extracted and the calibration source and counter as schematics, and they
describe the design of that time. Section 5 changed the comparator and the
capacitor bank, so the current figure of every row is the one in
``runs/balpfm_table.md`` and ``runs/balpfm_core_table.md``, written by
``make record`` after the last whole ``make test``.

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
     - C(code) is the whole charge a count. The main plate is sized from
       the extracted channel (9.97 um square), and the trim plates from
       each bit's extracted weight.
     - ``countcharge`` at every corner gives the charge a count at codes
       0, 16 and 31 (row ``trim_range``): 111.5 fC at code 0 at ss_cold
       and 128.7 fC at code 31 at ff_hot bracket 120 fC. ``function`` at
       every corner (rows ``function_tt`` and ``function``): -3.47 % at
       tt, -13.19 % at ss_cold, +8.83 % at ff_hot.
   * - 2
     - A calibration current steered to a dump in every gap leaves its
       park node at the dump level, and rejoining ``integ`` moves 23 to
       58 fC a gap.
     - serious
     - The calibration current enters through a replica of the
       direct-injection path, with its own 2 pF park node ``pc`` and a
       replica hold switch driven like the real one.
     - ``calcharge`` at tt, run by ``make review``: charge drawn from
       ``vrst`` plus the residue change against 100 nA x 80 us,
       +0.106 %. The photodiode path gives +0.004 % in ``function`` at tt
       (row ``photo_charge``).
   * - 3
     - The self-biased comparator starves at ss, 1.62 V, 0 C with inputs
       near 0.9 V, and the crossing delay reaches 0.2 to 0.6 us.
     - serious
     - ``vth`` 0.75 V, ``vrst`` 1.05 V, ``vbdi`` 0.80 V, and LVT devices in
       the comparator and in the PMOS switches on ``integ``.
     - ``trip`` at every corner prints ``comparator_ua`` beside
       ``delay_ns`` (row ``trip_delay``): 15.44 ns with 2.77 uA at
       ss_cold; the drawn core alone gives 15.47 ns there.
   * - 4
     - A search that keeps a bit when the count exceeds the target
       truncates, and the gain budget comes to 2.7 %.
     - serious
     - Keep a bit above the target less half an LSB step (530 of 533.3).
     - ``logic`` (row ``logic_bench``): the search around the model for
       ideal codes at c + 0.1, c + 0.5 and c + 0.9 LSB, at three LSB sizes,
       lands on the nearest code, and the normal frames read within half
       an LSB and one count. The planted fault ``trim_truncate`` (keep a
       bit on 533 or more) fails it.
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
       equal reset pulses in every case (``count_slips`` 0).
       ``function`` checks the same at 100 nA at every corner (row
       ``counts_read``). ``logic`` puts count edges 150, 450, 550 and
       650 ns into a gap and checks what the logic reads.
   * - 6
     - The dark bench started at the leakage balance, where the slope is
       zero by construction, and the default gmin adds about 1 pA a
       junction.
     - serious (verification)
     - ``integ`` starts at 0.80, 0.90 and 1.00 V with the photodiode node
       settled, and gmin is 1e-15 S.
     - ``dark`` at ff_hot, three starts (row ``dark``): 1.38 pA.
   * - 7
     - Parked charge returns as a burst, and slowly at low current, so a
       model that returns it at once is off by up to 1.4 % on the trip
       period.
     - serious for the agreement row
     - The model returns parked charge through the direct-injection
       NMOS, an exponential in four pieces fitted at each corner.
     - ``agreement`` (row ``agreement``) at 20 nA and 150 nA: -0.31 % at
       tt, +0.24 % at ss_cold and -0.67 % at ff_hot.
   * - 8
     - The hold switch's closing charge does not cancel its opening
       charge, and appears only in normal mode.
     - minor
     - The replica hold switch leaves the same charge in calibration.
     - Covered in part: ``calcharge`` and ``function`` at tt agree on the
       charge removed. A run of the drawn direct-injection path alone at
       tt gave 0.326 fC left on ``integ`` by the hold switch and 0.336 fC
       by its replica, within the 0.05 fC budget; that run is not a bench
       of the project.
   * - 9
     - The first sinc2 reading after calibration spans a calibration
       frame and reads about 46 nA with 2 nA applied.
     - minor
     - A valid flag, low until two whole normal frames have passed.
     - ``tests/test_measure.py``: calibration frames followed by constant
       frames flag the first readings invalid; ``logic`` checks that the
       logic's ``valid`` stays low for two whole normal frames.
   * - 10
     - The CI time estimate was about half the recount.
     - minor
     - Recounted; long benches run first with ``minutes`` set, and the
       review benches moved out of CI.
     - The time of each bench in one whole ``make test`` is recorded in
       ``runs/ci_times.txt``.

3. Case of the second reading
=============================

The second table lists the case that the second reading raised, with the
shortest run that showed it.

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
     - The bank is centred between code 0 at ss_cold and code 31 at
       ff_hot on the extracted channel, and its allowances come from the
       measured mismatch: 3 sigma of the comparator's offset on the 0.3 V
       step and 3 sigma of the mirror's ratio, 3.06 % in all.
       ``cal_fail`` is raised from the count of a check frame at the final
       code, outside 528 to 539 counts.
     - ``countcharge`` at ss_cold and ff_hot (row ``trim_range``): the
       spare after the allowances is 4.6 % at ss_cold and 4.2 % at
       ff_hot. Before the recentring the first channel left 1.1 % at
       ss_cold after fixed allowances of 3 %. ``logic`` checks that a good
       part at either end keeps ``cal_fail`` low and that a part beyond
       either end raises it.

4. Findings of the later review
===============================

The third table lists the findings against the work planned for the drawn
core, the model and the logic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Once a leaf is drawn its extraction is simulated, so a fault
       patched into its schematic reaches nothing and goes uncaught.
     - serious
     - The one-shot's slip (trigger gates on ``blank`` instead of
       ``blank_b``) is a patch to its layout script, caught by LVS of the
       core. With the calibration source drawn, its two circuit faults are
       patches to its layout script too: an open input unit of the mirror
       (``calsrc_unit_open``) and a sink drawn wider than its diode
       (``calsrc_sink_width``), both caught by LVS of the channel.
     - The faults of the three configurations in one whole ``make test``.
   * - 12
     - A model fault that only ``gain_error`` catches costs 24 model runs
       and pushes CI past 30 minutes.
     - serious
     - The model-moving fault aims at ``reading_error``.
     - The fault ``calsrc_sink_width`` (the sink rows of the calibration
       source's turnaround drawn 0.2 um wider than its diode rows, about
       5 % on the calibration current) is caught by ``reading_error`` on
       the extracted leaf; the time of the faults phase of one whole
       ``make test`` is in ``runs/ci_times.txt``.
   * - 13
     - The kit's MIM generator clamps a plate below 2.0 um to 2.0 um, so
       trim bits 0 and 1 fail LVS or make the bank non-monotonic.
     - serious
     - Every plate of the bank is painted from the MIM layers; bit 0 is
       1.0 um square (capm.1) and the others are sized from each bit's
       extracted weight.
     - LVS of the drawn core; extracted bits of 4.91, 9.83, 19.63, 39.29
       and 78.55 fF at tt, so every code step is positive.
   * - 14
     - The start-up calibration is seven frames, 4.48 ms, and takes about
       5.5 hours at the function bench's step.
     - moderate
     - A larger maximum step is proved against ``counts_read``.
     - ``make calstep`` (``runs/calstep.txt``): 50 ns holds at 20, 100 and
       200 nA at tt, but the time goes into the reset pulses, so the
       whole calibration took 4.25 CPU-hours and landed on code 13 with
       ``cal_fail`` low (``make calibrate``, ``runs/calibrate.txt``). The 2-hour budget
       is not met.
   * - 15
     - A locked corner cannot take a per-corner ``vbp``, so the core's
       own bench cannot set it as a parameter.
     - minor
     - The core's bench makes ``vbp`` with a kit PMOS diode carrying
       100 nA from the bench, as the calibration source does.
     - ``trip`` of ``signoff/balpfm_core.toml`` at three corners:
       11.50 ns, 15.47 ns and 8.11 ns.

5. Findings of the review of the landed design
==============================================

A review read the landed channel side by side (circuits and layout, the
model with the logic and decimator, the sign-off and its records) and ran
the model, the decimator and the transistors at points that CI does not
use. The fourth table lists its findings, the repair, and the test or run
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The error of reading was taken at eight round currents with noise
       off, where the model locks into repeating count patterns, and
       denser sweeps read worse than the row.
     - serious
     - The ``model`` bench takes the worst of 44 log-spaced currents from
       2.0137 nA to 198.61 nA that are not round numbers, every noise
       source on, with enough frames that each point's mean holds within
       0.2 % (the bench fails otherwise). ``make linearity`` sweeps 300
       currents at each corner.
     - Rows ``reading_error`` and ``reading_error_stretch``;
       ``runs/linearity.txt``. The stretch is missed at ss_cold because
       the crossing loss locks the counts to the gaps (``doc/failures.rst``
       entry 28).
   * - 17
     - The calibration current went through the photodiode's injection
       model, so the replica path's mismatch never reached the gain
       error, and the noiseless gain point sat on a plateau.
     - serious
     - The model carries the replica path's own injection slopes, park
       capacitance and switch charge from each sample's block run. The
       gain is the mean error over five currents within 4 % of 100 nA,
       with noise on, since 100 nA itself stays locked with noise on
       (entry 27).
     - Row ``gain_error``, 8 samples a corner.
   * - 18
     - The calibration record was not written by its recipe, and the run
       began before its logic was committed.
     - serious
     - Every recipe that writes under ``runs/`` puts the commit it ran
       from in a line ``commit <hash>``, and the calibration was re-run
       from a clean checkout of a commit.
     - ``runs/calstep.txt``, ``runs/calibrate.txt``.
   * - 19
     - The start-up bench held ``integ`` from time zero and clamped a
       negative time to zero.
     - moderate
     - The figure is the last time the comparator's current crosses a
       10 % band around its final value, from 90 % of the supply, signed,
       with ``integ`` held at the reset level and floating from 0 V on
       the capacitor bank.
     - Row ``startup``; ``runs/crossings.txt``.
   * - 20
     - The calibration mirror's ratio sigma is 0.44 % against 0.3 %.
     - serious
     - The measured split is even between the PMOS units and the NMOS
       turnaround. A static sizing at twice the gate area reaches about
       0.30 %; rotation of the output unit and the turnaround, averaged
       over a frame, gave 0.006 % in a development frame, but needs a
       step clock and a frame-half signal that the calibration source's
       ports do not carry. The drawn source keeps the static mirror and
       reads 0.41 % extracted.
     - Row ``mirror_ratio``, open in ``signoff/pending``;
       ``doc/failures.rst`` entries 15, 26 and 40.
   * - 21
     - The self-biased comparator's current follows the supply (47 uW
       for the channel at ff_hot), and the count charge moved 3.9 %
       across the supply range.
     - moderate
     - The comparator's P tail is fed from a reference gated by ``vth``
       and its second stage is an NMOS pair with its tail at ``vth``; the
       N tail stays biased from the amplifier's own ``vb`` node.
     - Rows ``power_max`` and ``gain_supply`` (``supply`` bench).
   * - 22
     - Off trim plates floated and shared up to about 60 fC with
       ``integ`` at a bit's turn-on.
     - moderate
     - Each off plate is held at ``vrst`` by an NMOS switch driven from
       its bit, and the model shares the held plate's charge when a bit
       turns on.
     - ``countcharge`` (row ``trim_range``); ``logic``, whose search runs
       around the model with held plates.
   * - 23
     - ``photo_charge`` was measured at 100 nA only.
     - moderate
     - The ``photocharge`` bench compares the charge the reset reference
       returns with the charge leaving the photodiode node at 2.17, 21.3,
       63.7 and 197 nA. Its first form read +0.36 % at 2 nA at ss_cold
       from a window that opened on the drain's refill after a gap, a
       fault of the bench (entry 25).
     - Row ``photo_charge_range``, every corner.
   * - 24
     - The decimator accepted an empty stream, and a saturated count
       passed as a valid reading.
     - moderate
     - An empty stream raises an error, and ``over_range`` travels in the
       stream so that a reading whose frames hold 31 is invalid.
     - ``tests/test_decimator.py`` and ``tests/test_measure.py``.
   * - 25
     - The reset test checked outputs at 16 instants.
     - minor
     - Every output is checked 1 ns after every clock edge and every
       change of ``rst_n``, during reset and after it, about 249,000
       checks.
     - Row ``logic_reset``.
   * - 26
     - Datasheet figures came from no committed record, and the README
       spoke of a release while a binding row was open.
     - minor
     - ``make record`` keeps every configuration's table and values, and
       the documents quote only recorded figures.
     - ``runs/balpfm_table.md``, ``runs/balpfm_core_table.md``,
       ``runs/balpfm_values.csv``, ``runs/balpfm_core_values.csv``.
   * - 27
     - Once the calibration source is drawn, the circuit faults patched
       into its schematic reach no simulation.
     - serious, for the drawing stage
     - The faults moved with the drawing into the calibration source's
       layout script, where LVS of the channel catches both and
       ``reading_error`` catches the wider sink by its effect on the
       reading; a third patch leaves out a via of ``vbp`` in the
       channel's layout.
     - ``calsrc_unit_open``, ``calsrc_sink_width_lvs`` and
       ``channel_vbp_open`` in ``signoff/balpfm_channel.toml``,
       ``calsrc_sink_width`` in ``signoff/balpfm.toml``.

The review also found that ``flow/flow.sh`` did not look at unconstrained
paths. The timing script now counts unconstrained endpoints at both
corners and the flow fails when any is found; the count is printed as
``unconstrained_endpoints``.


=================================================
balpfm: photodiode power monitor, PFM converter
=================================================

1. Design
=========

balpfm converts the photocurrent of an optical-link receiver's photodiode,
2 nA to 200 nA, into a 1.5625 kHz stream of readings on SKY130. The current
is drawn through a direct-injection NMOS out of an integration node of about
400 fF. Each time the node falls from the reset level ``vrst`` to the
threshold ``vth`` (0.3 V lower), a comparator and a current-starved one-shot
reset it, and a 5-bit counter counts the reset. One count is 120 fC.

A frame of 640 us holds 64 sub-integrations of 9 us, each followed by a
1 us gap. In the gap a hold switch parks the photocurrent on the
photodiode's own 2 pF, and the logic reads and clears the count. The node
is never reset between sub-integrations, so the residue of one carries into
the next and the quantization error is shaped to first order
(over-integration with residue retention, after S. Abbasi et al., "A Novel
Approach to Noise Shaping in Digital Pixels for Infrared Imagers using
Over-Integration", section II). A sinc2 decimator of length 64 turns the
counts into one reading a frame.

At power-up a successive-approximation search trims the integration
capacitance in 5 bits against 100 nA taken from a 1 uA reference by a 1:10
mirror. The calibration current enters through a replica of the injection
path and its hold switch, so that gaps and resets treat it exactly as they
treat the photocurrent.

The channel (``balpfm``) holds the drawn core (injection path, capacitor
bank, comparator, one-shot), the calibration source and the counter, all
at transistor level. The sequencer and trim search are synthesisable
SystemVerilog (``balpfm_logic``), the channel has a real-number model
(``balpfm_model``), and the decimator is the Python package ``balpfm``.

2. Ports
========

The channel's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Function
   * - ``pd``
     - analog
     - photodiode node, 2 pF to ground
   * - ``vrst``, ``vth``, ``vbdi``
     - reference
     - reset level 1.05 V, threshold 0.75 V, injection gate 0.80 V
   * - ``iref``
     - reference
     - 1 uA drawn out of the calibration mirror
   * - ``gap``, ``blank``, ``clr``
     - input
     - gap, hold-off of a new reset, asynchronous clear of the counter
   * - ``cal``, ``init``
     - input
     - calibration path selected, ``integ`` held at ``vrst``
   * - ``trim0`` .. ``trim4``
     - input
     - trim code of the integration capacitance, more capacitance per bit
   * - ``count0`` .. ``count4``
     - output
     - count of the last sub-integration, saturating at 31
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V (1.62 V to 1.98 V)

The logic block ``balpfm_logic`` drives the channel and hands the counts to
the decimator. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Function
   * - ``clk``, ``rst_n``
     - input
     - 10 MHz clock, asynchronous reset (calibration starts on release)
   * - ``count[4:0]``
     - input
     - the channel's counter
   * - ``gap``, ``blank``, ``clr``, ``cal``, ``init``, ``trim[4:0]``
     - output
     - the channel's controls
   * - ``sample[4:0]``, ``sample_strobe``, ``frame_start``
     - output
     - count read in the last gap, its strobe, first sub-integration of a frame
   * - ``valid``
     - output
     - low until two whole normal frames have passed after calibration
   * - ``cal_done``, ``cal_fail``
     - output
     - calibration finished, check frame outside one LSB of the target
   * - ``over_range``
     - output
     - a count read at 31 in the present frame

3. Operating conditions
=======================

Every figure of this datasheet is taken under the conditions below. The
references come from the bench through a source resistance and are not part
of the power figure.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Supply ``vdd``
     - 1.8 V, 1.62 V to 1.98 V
   * - Temperature
     - 0 C to 70 C
   * - ``vrst`` / ``vth`` / ``vbdi``
     - 1.05 V through 2 kOhm / 0.75 V through 10 kOhm / 0.80 V through 10 kOhm
   * - ``iref``
     - 1 uA
   * - Photodiode
     - current source, 0 nA to 200 nA, with 2 pF
   * - Logic clock
     - 10 MHz, 100 cycles a sub-integration
   * - Corners
     - tt 1.8 V 27 C; ss_cold 1.62 V 0 C, resistors and capacitors high;
       ff_hot 1.98 V 70 C, resistors and capacitors low

4. Results
==========

The table gives each row of the specification at the three corners. The
figures come from one whole ``make test`` at commit 098d07a (``signoff run``
on the three configurations), whose tables and values are kept in
``runs/balpfm_table.md``, ``runs/balpfm_values.csv``,
``runs/balpfm_channel_table.md`` and ``runs/balpfm_core_table.md``. The
source column says what was simulated: the extracted core alone, the
extracted channel, the channel with its six drawn leaves extracted and the
wiring between them from the core's and the channel's extraction, or the
real-number model with parameters from those same netlists at the same
corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Crossing to hold, 0.5 mV/ns
     - <= 20 ns
     - 14.73 ns
     - 15.81 ns
     - 13.86 ns
     - channel
   * - Crossing to hold, core alone
     - <= 20 ns
     - 14.78 ns
     - 15.90 ns
     - 13.90 ns
     - extracted core
   * - Conversion error at 100 nA, code 16
     - +-5 % (tt), +-16 %
     - -3.27 %
     - -10.85 %
     - +2.40 %
     - channel
   * - Conversion error at 100 nA, code 16, short run
     - +-16 %
     - -2.62 %
     - -10.30 %
     - +3.16 %
     - extracted channel
   * - Power at 100 nA
     - <= 20 uW
     - 12.04 uW
     - 8.13 uW
     - 17.91 uW
     - channel
   * - Dark output, three starts
     - <= 20 pA (ff_hot)
     - 
     - 
     - 1.37 to 1.47 pA
     - channel
   * - Comparator start-up
     - <= 10 us
     - 1.00 us
     - 0.28 us
     - 0.03 us
     - channel
   * - Gain error at 100 nA after trim, 8 mismatch samples
     - +-2 %
     - -0.61 to +0.35 %
     - -0.48 to +0.76 %
     - -0.64 to +0.77 %
     - model
   * - Gain error before trim, code 16 (reported)
     - 
     - -3.38 %
     - -10.86 %
     - +2.55 %
     - model
   * - Error of reading, 2 nA to 200 nA, worst of 44 currents
     - +-5 % (+-3 % stretch)
     - -3.87 %
     - -4.47 %
     - -3.33 %
     - model
   * - Noise at 10 nA, rms a frame
     - <= 50 pA (30 pA stretch)
     - 4.94 pA
     - 4.38 pA
     - 3.54 pA
     - model
   * - Model against transistors, mean trip period
     - +-1.5 %
     - -0.25 %
     - -0.12 %
     - -0.29 %
     - model and channel
   * - Channel area (reported)
     - 
     - 16,434 um2
     - 
     - 
     - drawn channel

The model's untrimmed error at tt (-3.38 %) and the transistor channel's
conversion error at the same point (-3.27 %) are independent figures of the
same quantity. The extracted channel's short run counts three
sub-integrations where the channel's bench counts eight, so the two differ
by the residue of a shorter window as well as by the wiring that the flat
extraction holds. The gain error is the mean error over five currents
within 4 % of 100 nA, because the reading at 100 nA itself sits on a count
plateau even with the noise on (``doc/failures.rst``, entry 27).

The project adds rows of its own from the plan's reviews. They are listed
below with the same sources.

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 12 12 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Reset pulses less counts read, eight sub-integrations
     - 0
     - 0
     - 0
     - 0
     - channel
   * - Photodiode path charge against 8.0 pC at 100 nA
     - +-0.2 %
     - +0.048 %
     - -0.052 %
     - -0.061 %
     - channel
   * - Photocharge kept, worst of 2.17, 21.3, 63.7 and 197 nA
     - +-0.2 %
     - +0.038 %
     - +0.015 %
     - +0.167 %
     - channel
   * - Trim range left after 3-sigma allowances
     - >= 0
     - 22.1 %
     - 14.6 %
     - 13.4 %
     - channel
   * - Power at 100 nA at every corner
     - <= 20 uW
     - 12.04 uW
     - 8.13 uW
     - 17.91 uW
     - channel
   * - Count charge at 1.62 V and 1.98 V against 1.8 V, code 16
     - +-1 %
     - +0.80 %
     - 
     - 
     - channel
   * - Comparator offset, sigma of 100 samples
     - <= 2 mV
     - 1.87 mV
     - 
     - 
     - channel
   * - Calibration mirror ratio, sigma of 100 samples
     - <= 0.3 %
     - 0.41 % (not met)
     - 
     - 
     - channel
   * - Calibration sink against iref / 10
     - +-0.2 %
     - +0.103 %
     - +0.087 %
     - +0.119 %
     - channel
   * - Calibration sink and ``vbp`` within 1 % after power-up
     - <= 320 us
     - 20.5 / 30.0 us
     - 24.4 / 28.7 us
     - 18.0 / 33.0 us
     - channel

The mirror ratio row is not met. Its three attempts are recorded in
``doc/failures.rst``, entries 15 and 26, and the drawn source's figure in
entry 40. The model carries each sample's
own mirror ratio, so the gain error above includes it. The photocharge at
ff_hot reads +0.167 % at 2.17 nA, where the junction leakage at 70 C adds
to the charge returned.

5. Transfer curve and error of reading
======================================

The figures show the model's reading after trim against the photocurrent,
and its error, at 300 log-spaced currents from 2 nA to 200 nA at each
corner, with every noise source on. Each point is the mean of the valid
sinc2 readings of its run, with enough frames that its standard error is
small against the error shown. The record is ``runs/linearity.txt``,
written by ``make linearity`` from the parameters of the model runs of the
whole ``make test`` named in its ``commit`` line, and the plots are drawn
from it by ``make plots`` (``doc/plot_datasheet.py``).

.. image:: transfer.png

.. image:: reading_error.png

The worst errors over the 300 currents are listed below, beside the
``reading_error`` row, which takes the worst of 44 other currents.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Worst of 300 currents (``make linearity``)
     - At
     - Worst of 44 currents (row ``reading_error``)
   * - tt
     - -3.83 %
     - 187.48 nA
     - -3.87 %
   * - ss_cold
     - -3.99 %
     - 187.48 nA
     - -4.47 %
   * - ff_hot
     - -3.70 %
     - 199.37 nA
     - -3.33 %

The two sweeps use different currents and noise draws; the plateaus are
narrow, so each finds worst points that the other steps over. The larger
of the two at each corner is the figure to design against.

The error is positive at low current and falls with current, because the
charge lost in the crossing delay (I x td) and in the burst of parked
charge after each gap grows with the current, while the trim sets the gain
near 100 nA. Above about 150 nA the counts lock to the gaps: the burst
after a gap makes the loss depend on where the first crossing falls, which
pulls the sub-integration counts into a short repeating pattern, and the
reading stays on a plateau over a band of currents. Noise does not break
these plateaus. The 3 % stretch would need a crossing delay of at most
about 12 ns at ss_cold or a slower return of the parked charge
(``doc/failures.rst``, entries 28 and 37).

6. Noise
========

The noise figure is the standard deviation of the valid sinc2 readings at
10 nA from the model with every noise source on, over 100 frames. The model
adds the shot noise of the photocurrent, the kT/C noise of each reset on
the integration capacitance, and a threshold that moves from crossing to
crossing by the comparator's input-referred noise. The last two are
estimates: ngspice has no periodic noise analysis, so the comparator's
figure is its ``.noise`` output at the switching point, integrated from
1 kHz to 1 GHz and referred to its input, and the reset noise is kT/C. The
table gives the noise with one source on at a time at tt (nominal model
run of the same ``make test``, ``runs/model_tt.txt``). Every part still
holds the quantization pattern of the counts, so the parts do not add in
quadrature to the total, and at 47.3 nA the noise breaks up a limit cycle
of the counts, so the total is below the pattern alone.

The parts are separate runs with their own noise draws, so their "all
sources" column differs from the row's figure (4.94 pA at 10 nA).

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 20 20

   * - Current
     - All sources
     - Shot
     - kT/C
     - Comparator (estimate)
     - None (quantization)
   * - 3.17 nA
     - 2.92 pA
     - 2.32 pA
     - 2.19 pA
     - 2.39 pA
     - 2.32 pA
   * - 10 nA
     - 4.59 pA
     - 5.36 pA
     - 3.33 pA
     - 4.13 pA
     - 3.40 pA
   * - 47.3 nA
     - 12.64 pA
     - 11.62 pA
     - 16.03 pA
     - 16.86 pA
     - 16.13 pA

The comparator's input-referred noise used by the model is its ``.noise``
output on the extracted comparator at each corner; on the schematic at tt
it is 459 uV rms (``make noise``, ``runs/comparator_noise.txt``).

7. Calibration
==============

Calibration starts when ``rst_n`` is released. ``init`` holds the
integration node at ``vrst`` for one sub-integration while the counter is
cleared, because the counter powers up full and would otherwise be read as
31 in the first gap. ``cal`` then selects the replica path, which carries
100 nA (``iref`` / 10) from the calibration source.

One settling frame is discarded. Bits 4 down to 0 are then tried one at a
time: the bit is set at the start of a gap, the count read in that gap is
dropped because its sub-integration ran at the old code, and the next 64
counts make the trial's frame count. The bit is kept when the frame count
exceeds 529, the target of 533.3 less half the count step of one LSB (7 to
9 counts, 1.4 % to 1.6 %, over the corners), so the search rounds rather
than truncates. A check frame at the final code follows, and ``cal_fail``
is raised when its count lies outside 525 to 542 (one LSB step either side
of the target), so a search that ran out of range
is flagged and a part that needs code 0 or 31 is not. ``cal`` then falls at
a gap start, ``cal_done`` rises, and ``valid`` follows two whole normal
frames later. Each trial lasts 65 sub-integrations, and the whole
calibration 7 x 650 us.

The model, under the same logic, lands on the codes below in the ``make
test`` at commit 098d07a. They follow the count charges of the transistor
channel at code 16 (123.8 fC at tt, 134.2 fC at ss_cold and 116.8 fC at
ff_hot in the ``countcharge`` runs of the repaired core).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Final code (nominal)
     - Final code (8 samples)
     - ``cal_fail``
   * - tt
     - 14
     - 13 to 14
     - 0
   * - ss_cold
     - 9
     - 8 to 10
     - 0
   * - ff_hot
     - 18
     - 16 to 19
     - 0

The whole calibration was also run once on transistors at tt
(``make calibrate``, record in ``runs/calibrate.txt``): the channel with its
four drawn leaves extracted and the calibration source and counter as
schematics, under the synthesisable logic in ngspice's d_cosim. The run was
made from commit de4c408, before the comparator's bias was bounded, the off
trim plates were held and the search's counts were moved to 529 and 525 to
542, so it shows the design of that commit and was not repeated for the
repaired one. Its stages
are given below, each count being the sum of the 64 reads that the logic
kept.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Stage
     - Code
     - Count
     - Bit decision
   * - settling
     - 16
     - 513
     - discarded
   * - bit 4
     - 16
     - 514
     - cleared (not above 530)
   * - bit 3
     - 8
     - 569
     - kept
   * - bit 2
     - 12
     - 541
     - kept
   * - bit 1
     - 14
     - 528
     - cleared
   * - bit 0
     - 13
     - 534
     - kept
   * - check
     - 13
     - 533
     - ``cal_fail`` low

The transistors land on code 13, the code of the nominal model at tt.
``cal_done`` rose at 4,559 us, after 3,789 reset pulses, with no count lost
between the pulses and the counter's reads. The run took 15,317 s of
ngspice CPU on one core (4.25 hours), against 2 hours aimed at; the cost
is explained in ``doc/failures.rst``, entry 22.

8. Timing of a gap
==================

The logic times each gap from the 10 MHz clock as below. Times are counted
from the rise of ``gap``.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Event
     - Time
     - Purpose
   * - ``gap`` rises
     - 0 ns
     - ``hold`` parks the photocurrent; a reset in flight completes
   * - ``blank`` rises
     - 200 ns
     - a late comparator decision waits for the end of the gap
   * - count read
     - 500 ns
     - ``sample`` and ``sample_strobe``
   * - ``clr``
     - 600 ns to 700 ns
     - counter cleared
   * - ``gap``, ``blank`` fall
     - 1000 ns
     - integration resumes; a held-off reset fires and counts in the next
       sub-integration
   * - trim code change
     - 0 ns
     - only at a gap start

9. Logic
========

``balpfm_logic`` is synthesised and placed and routed by the stock
OpenROAD flow on sky130hd (``flow/flow.sh``), then timed by OpenSTA one cell
corner at a time with a 5 % derate: the slow cells (ss, 100 C, 1.60 V) with
maximum RC and the fast cells (ff, -40 C, 1.95 V) with minimum RC, at the
10 MHz clock. The results of the same ``make test`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - Result
   * - Worst setup slack, slow and fast corners
     - >= 0 ns
     - 77.04 ns
   * - Worst hold slack, slow and fast corners
     - >= 0 ns
     - 0.23 ns
   * - Violations after detailed routing
     - 0
     - 0
   * - Unconstrained endpoints, both corners
     - 0
     - 0
   * - Outputs unknown after reset (Icarus)
     - 0
     - 0

The self-checking bench runs 39 cases of capacitance around the model, at
trim LSBs of 5.35, 6.03 and 6.78 fF (the bank's bit 0 at ff_hot, tt and
ss_cold), and one case of count edges at 150, 450, 550 and 650 ns into a
gap; its result is the row ``logic_bench``. The reset test checks every
output 1 ns after every clock edge and every change of ``rst_n``, during
reset and after it (about 249,000 checks).

10. Layout and area
===================

The whole channel is drawn in Magic, one script a leaf, one for the core
(``layout/balpfm_core.tcl``) and one for the channel (``layout/balpfm.tcl``).
The core sits in the middle, the counter above it and the calibration source
below it, turned through 180 degrees so that its ports face left and ``pc``
lies near the core. ``pc`` and ``vbp`` run down their own metal3 column left
of the core, under the sequencer wires (``gap``, ``blank``, ``init``, ``cnt``),
which fan out upward before they leave the core's edge, so neither ``pc`` nor
the mirror's gates runs beside ``gap``, ``cal`` or ``clr``. The mirror's gate
nets stay inside the calibration source. The counter's
outputs and ``clr`` run along the gap under the counter on metal4 to the right
edge. Two metal3 straps, 1 um wide, carry ``vdd`` and ``vss`` up the left edge,
and every block's rails reach them. On the extracted channel at 100 nA the
supply current peaks at 0.49 mA at most (ff_hot) and is 15.2 uA rms at
most (ff_hot), in the channel's ``function`` bench of the same ``make
test``. The peak is the largest current at the simulator's time points,
and the narrowest spikes are resolved differently by the two matrix
solvers: in two development runs of that bench at tt (not kept), ngspice's
default solver read 0.50 mA at the counter's clear edge, 9.6 us in, and
KLU, which the bench uses, 0.23 mA at a reset 15.0 us in, so the figure
is an estimate. A 1 um metal3 strap is rated 6.8 mA average and 14.9 mA
rms at 90 C by the kit's technology LEF, more than ten times either
reading, and each via of the rail connections 0.29 mA average or more,
far above the channel's average of 10 uA at most.

The blocks are listed below with their sizes (bounding boxes of the layouts
that ``make`` builds) and the matching that each carries.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Block
     - Size (um)
     - Matching
   * - ``balpfm_core``
     - 62.1 x 59.9
     - as in the core's leaves below
   * - ``balpfm_calsrc``
     - 106.5 x 70.5
     - the eleven PMOS units in rows, the output unit in the middle, a dummy
       row at each end, each LVT cascode at the end of its own unit's row;
       the turnaround's diode and sink stacks in four rows in the order
       diode, sink, sink, diode (common centroid) with a dummy row at each
       end; well taps symmetric about the output unit; the 2 pF capacitor
       over the right of the mirror
   * - ``balpfm_counter``
     - 64.8 x 6.5
     - one row of sky130_fd_sc_hd cells with tap cells at most 14 um apart,
       wired by the script on metal1 and metal2 under the row
   * - ``balpfm_di``
     - 12.7 x 14.1
     - direct-injection NMOS, hold switch and dump each above its replica
   * - ``balpfm_capbank``
     - 40.1 x 15.4
     - main plate and trim plates in one row at equal spacing
   * - ``balpfm_comparator``
     - 34.1 x 28.9
     - both input pairs ABBA with end dummies, 16 resistor bars with end
       dummies
   * - ``balpfm_oneshot``
     - 54.0 x 8.5
     - none

The channel measures 16,434 um2 (row ``channel_area``, bounding box of the
drawn channel, ``runs/balpfm_channel_table.md``) and the core 3,719 um2
against the plan's 2,500 um2, because the comparator's 16 high-poly resistor
bars and its enlarged input pairs take about 980 um2 and the trim plates'
hold switches add a row to the bank. The calibration source takes 7,509 um2,
about 2.6 times the gate area of its long devices, because each PMOS unit is
one row of four 20 um gates and the turnaround's rows set its width. The
pictures are made by ``make plots``.

.. image:: balpfm.png
   :width: 400

.. image:: balpfm_core.png
   :width: 400

The channel is handed over in the views below. None of the built files is
committed; ``make`` writes them from the committed sources.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Where
   * - Schematics
     - ``xschem/*.sch`` (five leaves), ``spice/balpfm_counter.sp``,
       ``spice/balpfm_core.sp``, ``spice/balpfm.sp``
   * - Layout
     - ``layout/*.tcl``, built into ``build/mag/balpfm.mag`` with its
       subcells
   * - GDS
     - ``build/mag/balpfm.gds``, written by Magic
   * - LEF
     - ``build/mag/balpfm.lef``, written by Magic (``lef write -hide``)
   * - Extracted netlist
     - ``build/extracted/balpfm.spice`` from ``make wireloads`` (Magic,
       capacitance only)
   * - LVS netlist
     - ``build/lvs/balpfm.spice``: the leaves' LVS netlists, then the core
       and the channel without their wire loads
   * - Real-number model
     - ``model/balpfm_model.sv``
   * - Logic
     - ``rtl/*.sv``

``signoff run signoff/balpfm_channel.toml`` checks the channel with the
kit's KLayout deck and Magic's full rules, matches it with netgen against
the LVS netlist, checks the LEF, and converts 100 nA at code 16 on the
extracted channel at each corner (``benches/channel_function.sp``, three
sub-integrations after one that settles, with the residue on ``integ``
counted). The wiring that the channel adds between its blocks, from the
same extraction (``make wireloads``), is the set of loads in
``spice/balpfm.sp``: ``pc`` 3.1 fF, ``vbp`` 18.4 fF and ``cnt`` 2.4 fF.
The core's own wiring on the same nets, from the core's extraction, is in
``spice/balpfm_core.sp``: ``pc`` 0.8 fF, ``vbp`` 1.2 fF and ``cnt`` 0.9 fF.

The cost of the drawing is shown below: the count charge at codes 0, 16 and
31 and the power at 100 nA, first with the calibration source and counter as
schematics (``make drawing-undrawn``, ``runs/drawing_undrawn.txt``), then on
the extracted channel (``make drawing-drawn``, ``runs/drawing_drawn.txt``),
both at commit 3b8347c. Both runs use the same benches
(``benches/countcharge.sp`` and ``benches/channel_function.sp``). The first
keeps the wire loads estimated inside the two schematics and takes the
channel's wiring from ``spice/balpfm.sp``, which holds the extracted loads,
so the comparison shows the drawing of the two leaves and the extraction of
the channel as a whole against its SPICE assembly.

Each cell gives the figure with the two blocks as schematics, then on the
extracted channel, and the change.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Code 0 (fC)
     - Code 16 (fC)
     - Code 31 (fC)
     - Power (uW)
   * - tt
     - 95.11 / 94.41 (-0.7 %)
     - 123.78 / 123.07 (-0.6 %)
     - 150.13 / 149.49 (-0.4 %)
     - 11.87 / 12.07 (+1.7 %)
   * - ss_cold
     - 102.03 / 101.30 (-0.7 %)
     - 134.20 / 133.52 (-0.5 %)
     - 164.17 / 163.56 (-0.4 %)
     - 8.00 / 8.20 (+2.5 %)
   * - ff_hot
     - 91.39 / 90.73 (-0.7 %)
     - 116.58 / 115.94 (-0.5 %)
     - 139.57 / 139.00 (-0.4 %)
     - 17.72 / 17.98 (+1.5 %)

The drawing lowers the count charge by 0.4 % to 0.7 %, less than one trim
LSB (1.4 % to 1.6 %), and raises the power by 1.5 % to 2.5 %. Before the
channel was drawn, ``spice/balpfm.sp`` carried estimates of 10, 10 and 5 fF
on ``pc``, ``vbp`` and ``cnt`` (commit f8200b8), against 3.1, 18.4 and
2.4 fF extracted; the run with the two leaves as schematics was not repeated
with those estimates.

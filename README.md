# balpfm

balpfm is a received-power monitor IP for the photodiode of an
optical-link receiver on SKY130. It is a pulse-frequency-modulation
current-to-digital converter that reads 2 nA to 200 nA at a 1.5625 kHz
frame rate and trims its own gain at power-up. The photocurrent is drawn
through a direct-injection NMOS out of an integration node of about
400 fF, which is reset to `vrst` each time it falls to `vth`, so each reset
is one count of 120 fC. A frame of 640 us holds 64 sub-integrations of
9 us, each followed by a 1 us gap in which a hold switch parks the
photocurrent on the photodiode and the 5-bit count is read and cleared.
The integration node is never reset between sub-integrations, so the
residue of each one carries into the next and the quantization error is
shaped to first order (over-integration with residue retention, after
S. Abbasi et al., "A Novel Approach to Noise Shaping in Digital Pixels for
Infrared Imagers using Over-Integration", section II). A sinc2 decimator
combines the counts into one reading a frame. At power-up a
successive-approximation search sets a 5-bit trim of the integration
capacitance against 100 nA taken from a 1 uA reference through a
calibration replica of the input path.

The channel is at transistor level and drawn whole in Magic: the six leaf
blocks, the core that holds four of them, and the channel that places the
core, the calibration source and the counter. It is checked and extracted
as one block with its LEF, and every transistor bench simulates the
extraction of the six leaves. Rows of the specification that are open stand
in `signoff/pending`, so the channel is not released: `signoff run` ends in
`SIGNOFF OPEN` for the channel's configuration.

## 1. Block diagram

The channel is built from six leaf blocks, shown below with the nets that
join them.

```
             vbdi                      vrst   trim0..4
              |                         |        |
  pd  ----+---+--[ balpfm_di ]--integ---+--[ balpfm_capbank ]
  2 pF    |       |  hold  cal   |                   ^ rst_b
          |       |  ^           |  vth              |
  iref --[ balpfm_calsrc ]--pc---+   |               |
          |  vbp                 |   v               |
          |   |                  +-[ balpfm_comparator ]--trip--+
          |   |                                                 |
          |   +-------------------------------[ balpfm_oneshot ]<--- gap blank init
          |                                     | hold  | rst_b  | cnt
          |                                     v       v        v
          |                                           [ balpfm_counter ]<--- clr
          |                                                     |
          +------------------------------------------------ count0..4
```

`balpfm_core` (`spice/balpfm_core.sp`) holds the direct-injection path, the
capacitor bank, the comparator and the one-shot; `balpfm`
(`spice/balpfm.sp`) adds the calibration source and the counter. The leaves
are xschem schematics in `xschem/`, except the counter, which is a SPICE
subcircuit of sky130_fd_sc_hd cells in `spice/balpfm_counter.sp`. Every
leaf, the core and the channel are drawn in Magic by the scripts in
`layout/`.

## 2. Results

The table gives each row of the specification over the three corners
(tt 1.8 V 27 C, ss 1.62 V 0 C with high passives, ff 1.98 V 70 C with low
passives). Every figure comes from one whole `make test` at commit
098d07a, kept by `make record` in `runs/balpfm_table.md`,
`runs/balpfm_values.csv`, `runs/balpfm_channel_table.md` and
`runs/balpfm_core_table.md`. "Extracted" means the six drawn leaves
simulated from their extraction with the wiring between them from the core's
and the channel's extraction; "extracted channel" means the channel
extracted whole; "model" means the real-number model with parameters from
block runs of those same netlists at the corner.

| Row | Limit | Least | tt | Greatest | Source |
|---|---|---|---|---|---|
| Crossing to hold, 0.5 mV/ns (`trip_delay`) | at most 20 ns | 13.86 ns (ff_hot) | 14.73 ns | 15.81 ns (ss_cold) | extracted |
| Crossing to hold, drawn core alone (`balpfm_core` `trip_delay`) | at most 20 ns | 13.90 ns (ff_hot) | 14.78 ns | 15.90 ns (ss_cold) | extracted core |
| Conversion error at 100 nA, code 16, drawn channel (`balpfm_channel` `function`) | 16 % | -10.30 % (ss_cold) | -2.62 % | +3.16 % (ff_hot) | extracted channel |
| Channel area (`channel_area`) | reported | | 16,434 um2 | | drawn channel |
| Core area (`core_area`) | reported | | 3,719 um2 | | drawn core |
| Conversion error at 100 nA, code 16 (`function_tt`, `function`) | 5 % at tt, 16 % | -10.85 % (ss_cold) | -3.27 % | +2.40 % (ff_hot) | extracted |
| Power at 100 nA (`power`, `power_max`) | at most 20 uW | 8.13 uW (ss_cold) | 12.04 uW | 17.91 uW (ff_hot) | extracted |
| Dark output at ff_hot, three starts (`dark`) | at most 20 pA | 1.37 pA | | 1.47 pA | extracted |
| Comparator start-up (`startup`) | at most 10 us | 0.03 us (ff_hot) | 1.00 us | 1.00 us (tt) | extracted |
| Gain error after trim, 8 samples a corner (`gain_error`) | 2 % | -0.64 % (ff_hot) | -0.61 to +0.35 % | +0.77 % (ff_hot) | model |
| Gain error before trim, code 16 (`gain_error_untrimmed`) | reported | -10.86 % (ss_cold) | -3.38 % | +2.55 % (ff_hot) | model |
| Error of reading, 2 nA to 200 nA (`reading_error`, stretch 3 %) | 5 % | -4.47 % (ss_cold) | -3.87 % | -3.33 % (ff_hot) | model |
| Noise at 10 nA, a frame (`noise`, stretch 30 pA) | at most 50 pA | 3.54 pA (ff_hot) | 4.94 pA | 4.94 pA (tt) | model, comparator and kT/C parts estimated |
| Model against transistors, trip period (`agreement`) | 1.5 % | -0.29 % (ff_hot) | -0.25 % | -0.12 % (ss_cold) | model and extracted |
| Count charge at 1.62 V and 1.98 V against 1.8 V (`gain_supply`) | 1 % | | +0.80 % | | extracted, tt |
| Photocharge kept, 2.17 to 197 nA (`photo_charge_range`) | 0.2 % | +0.015 % (ss_cold) | +0.038 % | +0.167 % (ff_hot, 2.17 nA) | extracted |
| Calibration sink against a tenth of iref (`mirror_accuracy`) | 0.2 % | +0.087 % (ss_cold) | +0.103 % | +0.119 % (ff_hot) | extracted |
| Comparator offset, sigma of 100 samples (`comparator_offset`) | at most 2 mV | | 1.87 mV | | extracted |
| Calibration mirror ratio, sigma of 100 samples (`mirror_ratio`) | at most 0.3 % | | 0.41 %, not met | | extracted |
| Logic bench, reset test, flow (`logic_bench`, `logic_reset`, `flow_*`) | 0, 0, slack at least 0, 0 | | 0 failures, 0 unknown, setup 77.04 ns, hold 0.23 ns, 0 violations | | RTL, OpenROAD |

`reading_error_stretch` (3 %) is printed as missed and gates nothing; the
cause and the cures tried are in `doc/failures.rst`, entry 28. The open
items are listed in `signoff/pending`: the calibration mirror's ratio
sigma (row `mirror_ratio`, 0.41 % against 0.3 %), the start-up
calibration's CPU time, the model's and the agreement's block benches that
do not carry the channel's extracted wiring yet, and plan budgets kept in
view.

## 3. Ports

The channel's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| `pd` | analog | photodiode node, 2 pF to ground |
| `vrst` | reference | reset level, 1.05 V |
| `vth` | reference | threshold, 0.75 V |
| `vbdi` | reference | direct-injection gate, 0.80 V |
| `iref` | reference | 1 uA drawn out of the calibration mirror |
| `gap` | input | high for the 1 us gap after each sub-integration |
| `blank` | input | holds off a new reset from 200 ns into the gap until it ends |
| `clr` | input | asynchronous clear of the counter, 600 to 700 ns into the gap |
| `cal` | input | calibration: the replica path feeds `integ`, the photocurrent is dumped |
| `init` | input | holds `integ` at `vrst` |
| `trim0` .. `trim4` | input | trim code of the integration capacitance |
| `count0` .. `count4` | output | counts of the sub-integration, read 500 ns into the gap |
| `vdd`, `vss` | supply | 1.8 V (1.62 to 1.98 V) |

## 4. Layout

Every block is drawn in Magic by its own Tcl script in `layout/`: the five
analog leaves from the kit's device generators, the counter from the kit's
sky130_fd_sc_hd cells in one row, the core (`layout/balpfm_core.tcl`) and the
channel (`layout/balpfm.tcl`). Each leaf is written flat into `build/mag/`,
the core holds its four leaves as subcells, and the channel holds the core,
the calibration source and the counter. `make` also writes the channel's GDS
and a LEF (`build/mag/balpfm.gds`, `build/mag/balpfm.lef`); neither is
committed.

In the core the direct-injection path and the capacitor bank share the
bottom row, so `integ` joins them across a 3 um gap and climbs that gap on
metal3 to the comparator, which stands mirrored over the bank. The one-shot
runs along the top. In the channel the counter sits above the core and the
calibration source below it, turned so that its ports face left. `pc` and
`vbp` drop to it down a metal3 column left of the core, under the sequencer
wires, which fan out upward first, so neither runs beside `gap`, `cal` or
`clr`. The counter's outputs run along the gap under it to the right edge,
and two metal3 straps carry the supplies up the left edge. The analog and
sequencer inputs and `iref` are on the left edge, the references, trim bits,
counts and `clr` on the right, and `vdd` and `vss` at the top.

The blocks are listed below with the matching that each carries. The sizes
are the bounding boxes of the layouts that `make` builds.

| Block | Size (um) | Matching |
|---|---|---|
| `balpfm` | 112.6 x 145.9 | the three blocks below it, placed and wired |
| `balpfm_core` | 62.1 x 59.9 | the four leaves below it |
| `balpfm_calsrc` | 106.5 x 70.5 | PMOS units in rows with the output unit in the middle and dummy rows at the ends, each cascode at the end of its own row; turnaround stacks in rows diode, sink, sink, diode with dummy rows; 2 pF capacitor over the mirror |
| `balpfm_counter` | 64.8 x 6.5 | one row of hd cells with tap cells at most 14 um apart |
| `balpfm_di` | 12.74 x 14.08 | direct-injection NMOS, hold switch and dump each above its replica, same orientation and surroundings |
| `balpfm_capbank` | 40.12 x 15.38 | main plate and trim plates in one row at equal spacing; plates painted from the MIM layers, bit 0 at the 1.0 um minimum; each plate's hold switch to `vrst` above its own switch |
| `balpfm_comparator` | 34.09 x 28.85 | both input pairs ABBA in 2-finger units with end dummies; 16 high-poly bars with a dummy bar at each end; the bias reference gated by `vth` beside the P tail |
| `balpfm_oneshot` | 53.97 x 8.50 | none; `vbp` kept between quiet nets |

The channel measures 16,434 um2 (row `channel_area`,
`runs/balpfm_channel_table.md`) and the core 3,719 um2 (row `core_area`,
`runs/balpfm_core_table.md`). The pictures are made by `make plots`.

![balpfm](doc/balpfm.png)

`signoff run signoff/balpfm_channel.toml` checks the channel with the kit's
KLayout deck and Magic's full rules, matches it with netgen against the six
leaves' LVS netlists followed by `spice/balpfm_core.sp` and
`spice/balpfm.sp`, checks its LEF, and converts 100 nA at code 16 on its
extraction at each corner (`benches/channel_function.sp`).
`signoff run signoff/balpfm_core.toml` does the same for the core with
`benches/core_trip.sp`. The wiring between blocks, taken from these
extractions by `make wireloads`, is the set of loads in
`spice/balpfm_core.sp`, `spice/balpfm.sp` and the `trip` bench (integ
3.7 fF, hold 4.8 fF, rst_b 5.6 fF, trip 2.5 fF; pc 0.8 fF in the core and
3.1 fF in the channel, vbp 1.2 fF and 18.4 fF, cnt 0.9 fF and 2.4 fF).

## 5. Model, logic and decimator

`model/balpfm_model.sv` is a real-number SystemVerilog model of the channel
with the ports of `balpfm` and the photocurrent as a real input. It runs
event by event: `integ` falls at I/C(code) until the threshold, the charge
of the crossing delay is lost to the reset, the hold parks the input on its
2 pF node during each reset and gap, and the parked charge returns through
the injection NMOS, whose source level against current is an exponential in
four pieces. The counter saturates at 31. Shot noise, the kT/C of each reset
and the comparator's `.noise` figure as a threshold that moves from one
crossing to the next can be switched on; the last two are estimates.

The `model` bench (`benches/model.py`) takes every parameter from block
simulations of the same netlists at the run's corner and mismatch seed
(`benches/model_blocks.sp`, `benches/model_count.sp`): the capacitance on
`integ` at codes 0, 1, 2, 4, 8 and 16 (`.ac`), the count charge at 50 nA
and 200 nA through the photodiode path and through the calibration
replica, from which the crossing delay and each path's switch charge
follow, the slopes of the injection NMOS and of its replica from 20 nA to
10 uA, the park capacitance, the calibration mirror's ratio and the
comparator's noise. Off trim plates sit at `vrst` and share their charge
with `integ` when a bit turns on. The model then calibrates under the trim
logic in Icarus with every noise source on and reads:

| Figure | How it is taken |
|---|---|
| `gain_error_pct` | mean error at 96.37, 98.23, 100.11, 101.97 and 103.79 nA after trim, because 100 nA itself stays on a count plateau with noise on |
| `reading_error_pct` | worst error at 44 log-spaced currents from 2.0137 nA to 198.61 nA, each point's mean held within 0.2 % or the bench fails |
| `noise_pa` | rms of the readings at 10 nA, every source on |
| `noise_*_pa` | the noise with one source on at a time (shot, kT/C, comparator, none), at 3.17, 10 and 47.3 nA; the comparator's part is integrated from 1 kHz to 1 GHz in `.noise` and is an estimate, and every part holds the quantization pattern |

`make linearity` runs 300 currents at each corner through the model with
the parameters of the last model run. The `agreement` bench compares the
model's mean trip period with the extracted core's at 20 nA and 150 nA.

`rtl/` holds the synthesisable logic: `balpfm_sequencer` (gap, blank, read,
clear, frames, `init`, valid flag), `balpfm_trim` (the successive
approximation with its check frame and `cal_fail`) and `balpfm_logic` above
them. `benches/logic_tb.sv` checks the search around the model and
`benches/logic_reset_tb.sv` checks the outputs after reset, both in Icarus.
`flow/flow.sh` takes `balpfm_logic` through the stock OpenROAD flow on
sky130hd and times it at the slow and fast corners with a 5 % derate.

`src/balpfm/` is the Python 3.11 package: a bit-exact integer sinc2
decimator of length 64 (`decimator.py`) and the reading, valid flag, error,
noise and trip-period measurements that the benches use (`measure.py`).
Its tests are in `tests/` and run under pytest.

## 6. Mismatch, start-up and stability

Mismatch is sampled at tt with fixed seeds, 100 samples a row. The
comparator's offset (the `integ` level at which `trip` rises, against `vth`)
is the row `comparator_offset`, at most 2 mV sigma. The calibration
mirror's ratio (row `mirror_ratio`) is not met. Its error splits evenly
between the PMOS units and the NMOS turnaround, and rotating the output
unit and the turnaround in the gaps took it to 0.006 % in a development
frame (`benches/dev_calsrc_rotation.sp`). Rotation needs a step clock and a
frame-half signal that the calibration source's ports do not carry, a ring of
standard cells and 26 switches, so the drawn source keeps the static mirror.
Its drawing does not move the sigma, because each device's mismatch rests on
its own size. The `trim_range`
row takes its allowances from the two sigmas, 3 sigma each.

The comparator's first-stage N tail is biased from its own `vb` node; its
P tail and its second stage take their current from a reference gated by
`vth`, which bounds the current at every supply. Its start-up is the
`startup` row: the last exit of its supply current from a 10 % band after
the supply reaches 90 %, with `integ` held at the reset level and floating
from 0 V. The calibration sink and the one-shot's bias `vbp` are fed from
`iref` and have no zero-current state; `biasstart` shows them settling
after the supply ramp. The channel contains no feedback amplifier, so no
stability row applies.

The comparator's noise at its switching point comes from `.noise` on its
schematic at tt (`make noise`, `runs/comparator_noise.txt`): 459 uV
rms referred to `inn` from 1 kHz to 1 GHz, of which the high-poly resistor
makes 9.0 % of the output power. ngspice has no periodic noise
analysis, so this is an estimate.

## 7. Runs outside CI

These runs are too long for CI and are recorded in `runs/`, failures too.
Each record names the commit it ran from.

| Target | What it runs | Record |
|---|---|---|
| `make linearity` | 300 currents from 2 nA to 200 nA at each corner through the model, noise on | `runs/linearity.txt` (commit 098d07a): worst -3.83 % at tt, -3.99 % at ss_cold and -3.70 % at ff_hot, all near 187 nA to 199 nA |
| `make review` | `calcharge` (calibration replica charge against 8.0 pC) and `gaprace` (counts read against reset pulses when the decision races the read and clear at 2 nA), both at tt | `runs/review_tt.txt` (commit 3b8347c): calibration charge +0.126 %, no count slip in the gap race |
| `make crossings` | the shortest bench of each block at ss 1.62 V 0 C with typical passives, ff 1.62 V 70 C, ss with low passives and ff 1.98 V with high passives | `runs/crossings.txt` (commit 3b8347c, drawn channel): every row held at every corner is met at all four crossings; `function_tt`, a tt row, reads +6.7 % and -13.7 % at two crossings |
| `make noise` | the comparator's `.noise` | `runs/comparator_noise.txt` |
| `make calstep` | counts read against reset pulses at the calibration's maximum step, 20, 100 and 200 nA | `runs/calstep.txt`: no count lost or added from 5 ns to 50 ns |
| `make calibrate` | the whole start-up calibration on transistors at tt, with the logic in d_cosim | `runs/calibrate.txt`: code 13 with `cal_fail` low and no count lost in 3,789 resets, 15,317 s of ngspice CPU against the 2 hours aimed at (open in `signoff/pending`); it ran from commit de4c408, before the comparator and bank repairs |
| `make drawing` | count charge at codes 0, 16 and 31 and the power at 100 nA at each corner, with the calibration source and counter as schematics (`drawing-undrawn`) and on the extracted channel (`drawing-drawn`) | `runs/drawing_undrawn.txt`, `runs/drawing_drawn.txt` |
| `make record` | copies every configuration's table and values after `make test`, the time of each bench and phase, and the model's nominal run at each corner | `runs/balpfm_table.md`, `runs/balpfm_values.csv`, `runs/balpfm_core_table.md`, `runs/balpfm_core_values.csv`, `runs/ci_times.txt`, `runs/model_tt.txt`, `runs/model_ss_cold.txt`, `runs/model_ff_hot.txt` |

## 8. Use

The main commands are:

    make         # netlists of the schematics and the layouts, into build/
    make run     # the channel converting 100 nA at tt, drawn leaves extracted
    make test    # pytest on the package and scripts, signoff run on every configuration, then the open items

`make wireloads` prints the wiring between the blocks from the core's and
the channel's extractions, and `make plots` draws the layouts' pictures and the datasheet's
transfer and error curves from `runs/linearity.txt` (it needs matplotlib). The block benches
`benches/dev_*.sp` are run by hand from the project root.

The project needs these tools on the path: ngspice, xschem, Magic, netgen,
KLayout, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, Yosys, GNU make, a Python 3.11 with `venv`, and the sign-off
command `signoff`, with the SKY130 PDK under `$PDK_ROOT`. The system's
`python3` may refuse `pip install`, so `make test` makes a virtual
environment in `build/venv` from `python3.11` (`PYTHON_BASE`), installs
pytest there, and runs the tests and the command benches with it.
`.ci/run` finds a Python 3.11 and runs `make test`, which runs the three
configurations side by side; on a clean clone of commit 098d07a with an
empty HOME it took 1,417 s on eight cores, timed around `.ci/run` by the
shell (the phases and benches are in `runs/ci_times.txt`). `signoff` judges every figure against the
locked limits in `signoff/balpfm.limits.toml`,
`signoff/balpfm_core.limits.toml` and `signoff/balpfm_channel.limits.toml`;
the project writes no checks of its own.
Only a last line of `SIGNOFF PASS` is signed off. While items stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

## 9. Documents

- `doc/datasheet.rst`: the datasheet, with the results over corners.
- `doc/design_review.rst`: the findings of the plan's reviews, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
- `runs/`: recorded results of runs too long for CI, and the time of each bench.

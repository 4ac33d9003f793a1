# balpfm

balpfm is a received-power monitor for the photodiode of an optical-link
receiver on SKY130. It is a pulse-frequency-modulation current-to-digital
converter: the photocurrent is drawn through a direct-injection NMOS out of
an integration node of about 400 fF, which is reset to `vrst` each time it
falls to `vth`, so each reset is one count of 120 fC. A frame of 640 us holds
64 sub-integrations of 9 us, each followed by a 1 us gap in which a hold
switch parks the photocurrent on the photodiode and the 5-bit count is read
and cleared. The integration node is never reset between sub-integrations,
so the residue of each one carries into the next and the quantization error
is shaped to first order (over-integration with residue retention, after
S. Abbasi et al., "A Novel Approach to Noise Shaping in Digital Pixels for
Infrared Imagers using Over-Integration", section II). A 5-bit trim of the
integration capacitance is set at power-up against 100 nA taken from a 1 uA
reference through a calibration replica of the input path.

This release holds the whole channel on transistors with its core drawn,
the logic that sequences and trims it, its real-number model and the
decimator. The direct-injection path, the capacitor bank, the comparator and
the one-shot are laid out in Magic, checked and extracted, and every
transistor bench simulates their extracted netlists; the calibration source
and the counter are schematics. The measured results over corners are in
the datasheet, `doc/datasheet.rst`.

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
subcircuit of sky130_fd_sc_hd cells in `spice/balpfm_counter.sp`. The four
leaves of the core are drawn in Magic by the scripts in `layout/`.

## 2. Ports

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

## 3. Layout

The core is drawn in Magic from the kit's device generators, one Tcl script a
leaf and one that places and wires the leaves (`layout/balpfm_core.tcl`).
Each leaf is written flat into `build/mag/`, and the core holds the four as
subcells. The direct-injection path and the capacitor bank share the bottom
row, so `integ` joins them across a 3 um gap and climbs that gap on metal3
to the comparator, which stands mirrored over the bank with its `inn` pin
facing the gap. The one-shot runs along the top. `hold` climbs over the
space left of the comparator and `rst_b` passes right of it, so neither runs
near `integ`. Supplies leave the leaves' metal1 rails for two metal3 straps
on the left.

The leaves are listed below with the matching that each carries.

| Leaf | Size (um) | Matching |
|---|---|---|
| `balpfm_di` | 12.74 x 14.08 | direct-injection NMOS, hold switch and dump each above its replica, same orientation and surroundings |
| `balpfm_capbank` | 39.28 x 12.72 | main plate and trim plates in one row at equal spacing; plates painted from the MIM layers, bit 0 at the 1.0 um minimum |
| `balpfm_comparator` | 34.09 x 28.85 | both input pairs ABBA in 2-finger units with end dummies; 16 high-poly bars with a dummy bar at each end |
| `balpfm_oneshot` | 53.97 x 8.50 | none; `vbp` kept between quiet nets |

The core measures 3,506 um2 (row `core_area`, bounding box, extracted layout)
and is shown below. The picture is made by `make plots`.

![balpfm_core](doc/balpfm_core.png)

`signoff run signoff/balpfm_core.toml` checks the core with the kit's
KLayout deck and Magic's full rules, matches it against the leaves' LVS
netlists and `spice/balpfm_core.sp` with netgen, and simulates its
extraction in `benches/core_trip.sp`. The wiring between the leaves, taken
from that extraction by `make wireloads`, is the set of loads in
`spice/balpfm_core.sp` and in the `trip` bench (integ 3.5 fF, hold 4.6 fF,
rst_b 5.6 fF, trip 2.5 fF).

## 4. Model, logic and decimator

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
simulations of the same netlists at the run's corner and mismatch seed:
the capacitance on `integ` at codes 0, 1, 2, 4, 8 and 16 (`.ac`), the count
charge at 50 nA and 200 nA, from which the crossing delay and the charge of
the switches follow, the injection NMOS's slopes from 20 nA to 10 uA, the
calibration mirror's ratio and the comparator's noise
(`benches/model_blocks.sp`, `benches/model_count.sp`). It then runs the
model under the trim logic in Icarus and the readings through the
decimator. The `agreement` bench compares the model's mean trip period with
the extracted core's at 20 nA and 150 nA.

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

## 5. Mismatch, start-up and stability

Mismatch is sampled at tt with fixed seeds, 100 samples a row. The
comparator's offset (the `integ` level at which `trip` rises, against `vth`)
has a sigma of 1.74 mV (row `comparator_offset`, at most 2 mV). The
calibration mirror's ratio has a sigma of 0.44 % against the plan's 0.3 %
(row `mirror_ratio`); it is not met and stands in `signoff/pending` with the
attempts in `doc/failures.rst`. The `trim_range` row takes its allowances
from these two sigmas, 3 sigma each.

The comparator is the one self-biased block; its start-up is the `startup`
row. The calibration sink and the one-shot's bias `vbp` are fed from `iref`
and have no zero-current state; `biasstart` shows them settling after the
supply ramp. The channel contains no feedback amplifier, so no stability
row applies.

The comparator's noise at its switching point comes from `.noise` on its
schematic at tt (`make noise`, recorded in `runs/comparator_noise.txt`):
546 uV rms referred to `inn` from 1 kHz to 1 GHz, of which the
high-poly resistor makes 3.7 % of the output power. ngspice has no
periodic noise analysis, so this is an estimate.

## 6. Runs outside CI

These runs are too long for CI and are recorded in `runs/`, failures too.

| Target | What it runs | Record |
|---|---|---|
| `make review` | `calcharge` (calibration replica charge against 8.0 pC) and `gaprace` (counts read against reset pulses when the decision races the read and clear at 2 nA), both at tt | `runs/review_tt.txt`: calibration charge +0.106 %, no count slip in the gap race |
| `make crossings` | the shortest bench of each block at ss 1.62 V 0 C with typical passives, ff 1.62 V 70 C, ss with low passives and ff 1.98 V with high passives | `runs/crossings.txt`: every row that holds at every corner is met at all four; the two rows set at tt alone (`function_tt`, `power`) are reported there as missed, up to -9.4 % and 46.7 uW, which gives `signoff sim` its exit 1 in the record |
| `make noise` | the comparator's `.noise` | `runs/comparator_noise.txt` |
| `make calibrate` | the whole start-up calibration on transistors at tt, with the logic in d_cosim | `runs/calibrate.txt`: code 13, `cal_fail` low, 14,599 s of ngspice CPU against the 2 hours aimed at (open in `signoff/pending`) |
| `make record` | copies the table of the last `make test`, the time of each bench and phase and the model's nominal run at each corner | `runs/signoff_table.md`, `runs/ci_times.txt` (the faults phase of the top configuration took 320 s), `runs/model_tt.txt`, `runs/model_ss_cold.txt`, `runs/model_ff_hot.txt` |

## 7. Use

The main commands are:

    make         # netlists of the schematics and the layouts, into build/
    make run     # the channel converting 100 nA at tt, drawn leaves extracted
    make test    # pytest on the package and scripts, signoff run on every configuration, then the open items

`make wireloads` prints the wiring between the leaves from the core's
extraction, and `make plots` draws the core's picture and the datasheet's
transfer curve (it needs matplotlib). The block benches
`benches/dev_*.sp` are run by hand from the project root.

The project needs these tools on the path: ngspice, xschem, Magic, netgen,
KLayout, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, Yosys, GNU make, Python 3.11 with pytest, and the sign-off
command `signoff`, with the SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs
pytest and runs `make test`. `signoff` judges every figure against the
locked limits in `signoff/balpfm.limits.toml` and
`signoff/balpfm_core.limits.toml`; the project writes no checks of its own.
Only a last line of `SIGNOFF PASS` is signed off. While items stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

## 8. Documents

- `doc/datasheet.rst`: the datasheet, with the results over corners.
- `doc/design_review.rst`: the findings of the plan's reviews, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
- `runs/`: recorded results of runs too long for CI, and the time of each bench.

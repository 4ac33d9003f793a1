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

This release holds the whole channel on transistors with its core drawn.
The direct-injection path, the capacitor bank, the comparator and the
one-shot are laid out in Magic, checked and extracted, and every bench
simulates their extracted netlists; the calibration source and the counter
are schematics. The real-number model, the trim and sequencing logic and the
decimator are not built yet; they stand in `signoff/pending`.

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

## 4. Results

The table gives the figure of each locked transistor row and of the
project's own rows at each corner of the row. Figures come from `signoff
sim` runs of each bench at its corners, with the four drawn leaves
extracted and the calibration source and counter as schematics; the
`trip_delay` of the core comes from the core's extraction alone. The
whole `make test` keeps its table in `runs/signoff_table.md`, where
`signoff` marks a row "met on the schematic" because the calibration source
and counter in its bench are schematics; one whole `.ci/run` on a clean
clone gave the same figures and took 12 to 13 minutes on 8 cores, with the time
of each bench in `runs/ci_times.txt`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| `trip_delay` (core): crossing to hold switch gate at vdd/2, 0.5 mV/ns | at most 20 ns | 11.50 ns | 15.47 ns | 8.11 ns | `core_trip.sp` |
| `trip_delay`: the same in the channel's leaves | at most 20 ns | 11.47 ns | 15.44 ns | 8.09 ns | `trip` |
| comparator current with `integ` 50 mV above `vth` (reported) | | 8.30 uA | 2.77 uA | 24.6 uA | `trip` |
| `function_tt`: conversion error at 100 nA, code 16 | within 5 % at tt | -3.47 % | | | `function` |
| `function`: conversion error at 100 nA, code 16 | within 16 % | -3.47 % | -13.19 % | +8.83 % | `function` |
| `power`: supply power at 100 nA | at most 20 uW at tt | 15.58 uW | 6.54 uW | 47.2 uW | `function` |
| `dark`: dark output, worst of starts at 0.80, 0.90, 1.00 V | at most 20 pA at ff_hot | | | 1.38 pA | `dark` |
| `startup`: comparator bias after a 10 us supply ramp | at most 10 us | 0.82 us | 0.77 us | 0.75 us | `startup` |
| `counts_read`: reset pulses less counts read | 0 | 0 | 0 | 0 | `function` |
| `photo_charge`: charge removed by the photodiode path against 8.0 pC | within 0.2 % | +0.004 % | -0.092 % | -0.071 % | `function` |
| `trim_range`: spare range at the nearer end after 3-sigma allowances | at least 0 | 16.1 % | 4.6 % | 4.2 % | `countcharge` |
| charge a count at codes 0, 16, 31 (reported) | | 100.7, 124.2, 146.0 fC | 111.5, 138.1, 163.2 fC | 89.5, 110.0, 128.7 fC | `countcharge` |
| `mirror_accuracy`: calibration sink against iref / 10 | within 0.2 % | +0.108 % | +0.094 % | +0.123 % | `mirror` |
| `sink_startup`: calibration sink within 1 % after power-up | at most 320 us | 28.0 us | 25.5 us | 20.5 us | `biasstart` |
| `vbp_startup`: one-shot bias within 1 % after power-up | at most 320 us | 29.0 us | 27.7 us | 31.9 us | `biasstart` |

The model, logic and flow rows of the specification (gain error, error of
reading, noise, model agreement, logic bench and reset, flow slack and
routing) have no bench yet and stand in `signoff/pending`.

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
| `make record` | copies the table of the last `make test` and the time of each bench | `runs/signoff_table.md`, `runs/ci_times.txt` |

## 7. Use

The main commands are:

    make         # netlists of the schematics and the layouts, into build/
    make run     # the channel converting 100 nA at tt, drawn leaves extracted
    make test    # the tests of the project's scripts, signoff run on every configuration, then the open items

`make wireloads` prints the wiring between the leaves from the core's
extraction, and `make plots` draws the core's picture. The block benches
`benches/dev_*.sp` are run by hand from the project root.

The project needs these tools on the path: ngspice, xschem, Magic, netgen,
KLayout, GNU make, Python 3.11 and the sign-off command `signoff`, with the
SKY130 PDK under `$PDK_ROOT`. `signoff` judges every figure against the
locked limits in `signoff/balpfm.limits.toml` and
`signoff/balpfm_core.limits.toml`; the project writes no checks of its own.
Only a last line of `SIGNOFF PASS` is signed off. While items stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

## 8. Documents

- `doc/design_review.rst`: the findings of the plan's reviews, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
- `runs/`: recorded results of runs too long for CI, and the time of each bench.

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

This release holds the whole channel on transistors, as schematics with
estimated wire loads. The layout of the core, the real-number model, the
trim and sequencing logic and the decimator are not built yet; they stand in
`signoff/pending`.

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
subcircuit of sky130_fd_sc_hd cells in `spice/balpfm_counter.sp`.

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

## 3. Results

The table gives the figures of the locked transistor rows and of the
project's own rows at each corner of the row. Every figure comes from the
schematic netlists with estimated wire loads and junction areas (no layout is
drawn yet), in `signoff sim signoff/balpfm.toml` runs of each bench at its
rows' corners; the same benches run in `make test`, whose table is kept in
`runs/signoff_table.md`. The last two rows come from `make review`, recorded
in `runs/review_tt.txt`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| `trip_delay`: threshold crossing to hold switch gate at vdd/2, 0.5 mV/ns | at most 20 ns | 7.78 ns | 11.80 ns | 5.89 ns | `trip` |
| comparator current during the ramp (reported) | | 5.33 uA | 1.87 uA | 13.9 uA | `trip` |
| `function_tt`: conversion error at 100 nA, code 16 | within 5 % at tt | -3.42 % | | | `function` |
| `function`: conversion error at 100 nA, code 16 | within 16 % | -3.42 % | -13.84 % | +9.73 % | `function` |
| `power`: supply power at 100 nA | at most 20 uW at tt | 11.69 uW | 5.44 uW | 28.04 uW | `function` |
| `dark`: dark output, worst of starts at 0.80, 0.90, 1.00 V | at most 20 pA at ff_hot | | | 2.63 pA | `dark` |
| `startup`: comparator bias after a 10 us supply ramp | at most 10 us | 0.79 us | 0.82 us | 0.74 us | `startup` |
| `counts_read`: reset pulses less counts read | 0 | 0 | 0 | 0 | `function` |
| `photo_charge`: charge removed by the photodiode path against 8.0 pC | within 0.2 % | -0.04 % | +0.10 % | +0.01 % | `function` |
| `trim_range`: spare range after 3 % of allowances | at least 0 | 13.16 % | 1.10 % | 2.46 % | `countcharge` |
| charge a count at codes 0, 16, 31 (reported) | | 103.3, 124.2, 144.6 fC | 115.3, 138.8, 162.7 fC | 91.1, 109.2, 126.6 fC | `countcharge` |
| calibration replica charge against 8.0 pC | within 0.2 % | +0.085 % | | | `calcharge`, `make review` |
| counts read against resets in the gap race at 2 nA | 0 | GAPRACE | | | `gaprace`, `make review` |

The rows without a name in code are reported or are runs outside CI. The
model, logic and flow rows of the specification (gain error, error of
reading, noise, model agreement, logic bench and reset, flow slack and
routing) have no bench yet and stand in `signoff/pending`.

## 4. Use

Two commands serve:

    make run     # the channel converting 100 nA at typical: counts and reading
    make test    # build, then signoff run on every configuration, then the open items

`make` alone netlists the schematics into `build/`. The block benches
`benches/dev_*.sp` are run by hand from the project root.

The project needs these tools on the path: ngspice, xschem, GNU make and the
sign-off command `signoff`, with the SKY130 PDK under `$PDK_ROOT`.
`signoff` judges every figure against the locked limits in
`signoff/balpfm.limits.toml`; the project writes no checks of its own.
Only a last line of `SIGNOFF PASS` is signed off. While items stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

## 5. Documents

- `doc/design_review.rst`: the findings of the plan's review, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
- `runs/`: recorded results of runs too long for CI, and the time of each bench.

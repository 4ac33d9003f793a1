balpfm_calsrc development testbench
* ============================================================================
* dev_calsrc.sp: calibration source sink, bias and mismatch
* ============================================================================

* For ss_cold and ff_hot the section, temperature and supply are swapped by
* hand, with the ss or ff section copied and its passives set high or low.
* For mismatch use tt_mm with .option seed=N, and read the mm_error figures.
* Run from the project root after the netlists are built.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply = 1.8
.include build/xschem/balpfm_calsrc.spice

* The switch on-resistance is 10 kOhm so that the recharge of the replica
* drain is resolved by the time step and counted in the charge integral.
.model connect sw vt=0.9 vh=0.1 ron=10k roff=1e13

* ----------------------------------------------------------------------------
* Block with the replica direct-injection load
* ----------------------------------------------------------------------------

vdd        vdd        0  {supply}
vdd_other  vdd_other  0  {supply}

iref       iref       0  1u
rref       iref       0  1g
xdut       iref pc vbp vdd 0  balpfm_calsrc
* one-shot gate load on vbp
cvbp       vbp        0  5f

vbdi_src   vbdi_src   0  0.8
rbdi       vbdi_src   vbdi  1k
xdi        drain_di vbdi pc 0  sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1
+          ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* The replica drain is parked for 1 us every 10 us (gap) and for 40 ns
* every 1.25 us (reset pulses near 100 nA).
vdump      dump       0  1.2
vgap       gap_ctl    0  pulse(1.8 0 9u 1n 1n 1u 10u)
vrst       rst_ctl    0  pulse(1.8 0 1.1u 1n 1n 40n 1.25u)
sgap       dump       dump_mid   gap_ctl 0  connect
srst       dump_mid   drain_sw   rst_ctl 0  connect
vidi       drain_sw   drain_di   0

* ----------------------------------------------------------------------------
* Sink against a forced pc
* ----------------------------------------------------------------------------

iref_sweep  iref_sweep  0  1u
rref_sweep  iref_sweep  0  1g
xsweep      iref_sweep pc_sweep vbp_sweep vdd_other 0  balpfm_calsrc
vpc_sweep   pc_sweep    0  0.35

* ----------------------------------------------------------------------------
* Mirror output compliance
* ----------------------------------------------------------------------------

* Raising the block's vss lifts the diode, so the PMOS output climbs above
* its normal level while pc stays 0.35 V above vss.
iref_lift   iref_lift   0  1u
rref_lift   iref_lift   0  1g
xlift       iref_lift pc_lift vbp_lift vdd_other vss_lift  balpfm_calsrc
vss_lift    vss_lift    0  0
vpc_lift    pc_lift     vss_lift  0.35

* ----------------------------------------------------------------------------
* Mismatch samples
* ----------------------------------------------------------------------------

iref_mm1   iref_mm1   0  1u
iref_mm2   iref_mm2   0  1u
iref_mm3   iref_mm3   0  1u
iref_mm4   iref_mm4   0  1u
iref_mm5   iref_mm5   0  1u
iref_mm6   iref_mm6   0  1u
iref_mm7   iref_mm7   0  1u
iref_mm8   iref_mm8   0  1u
iref_mm9   iref_mm9   0  1u
iref_mm10  iref_mm10  0  1u
vpc_mm1    pc_mm1     0  0.35
vpc_mm2    pc_mm2     0  0.35
vpc_mm3    pc_mm3     0  0.35
vpc_mm4    pc_mm4     0  0.35
vpc_mm5    pc_mm5     0  0.35
vpc_mm6    pc_mm6     0  0.35
vpc_mm7    pc_mm7     0  0.35
vpc_mm8    pc_mm8     0  0.35
vpc_mm9    pc_mm9     0  0.35
vpc_mm10   pc_mm10    0  0.35
xmm1       iref_mm1  pc_mm1  vbp_mm1  vdd_other 0  balpfm_calsrc
xmm2       iref_mm2  pc_mm2  vbp_mm2  vdd_other 0  balpfm_calsrc
xmm3       iref_mm3  pc_mm3  vbp_mm3  vdd_other 0  balpfm_calsrc
xmm4       iref_mm4  pc_mm4  vbp_mm4  vdd_other 0  balpfm_calsrc
xmm5       iref_mm5  pc_mm5  vbp_mm5  vdd_other 0  balpfm_calsrc
xmm6       iref_mm6  pc_mm6  vbp_mm6  vdd_other 0  balpfm_calsrc
xmm7       iref_mm7  pc_mm7  vbp_mm7  vdd_other 0  balpfm_calsrc
xmm8       iref_mm8  pc_mm8  vbp_mm8  vdd_other 0  balpfm_calsrc
xmm9       iref_mm9  pc_mm9  vbp_mm9  vdd_other 0  balpfm_calsrc
xmm10      iref_mm10 pc_mm10 vbp_mm10 vdd_other 0  balpfm_calsrc

.control
set num_threads=1
save v(pc) v(vbp) v(iref) i(vdd) i(vidi) i(vpc_sweep) i(vpc_lift) v(xlift.gate_n)
+ i(vpc_mm1) i(vpc_mm2) i(vpc_mm3) i(vpc_mm4) i(vpc_mm5)
+ i(vpc_mm6) i(vpc_mm7) i(vpc_mm8) i(vpc_mm9) i(vpc_mm10)

* operating point with the replica load
op
let iref_pin_v     = v(iref)
let vbp_v          = v(vbp)
let pc_v           = v(pc)
let sink_na        = i(vidi) / 1n
let sink_error_pct = 100 * (i(vidi) / 100n - 1)
let supply_ua      = -i(vdd) / 1u
let vbp_branch_na  = (-i(vdd) - 1u - v(iref) / 1g - i(vidi)) / 1n
print iref_pin_v vbp_v pc_v sink_na sink_error_pct supply_ua vbp_branch_na
let mm_error_1  = 100 * (-i(vpc_mm1)  / 100n - 1)
let mm_error_2  = 100 * (-i(vpc_mm2)  / 100n - 1)
let mm_error_3  = 100 * (-i(vpc_mm3)  / 100n - 1)
let mm_error_4  = 100 * (-i(vpc_mm4)  / 100n - 1)
let mm_error_5  = 100 * (-i(vpc_mm5)  / 100n - 1)
let mm_error_6  = 100 * (-i(vpc_mm6)  / 100n - 1)
let mm_error_7  = 100 * (-i(vpc_mm7)  / 100n - 1)
let mm_error_8  = 100 * (-i(vpc_mm8)  / 100n - 1)
let mm_error_9  = 100 * (-i(vpc_mm9)  / 100n - 1)
let mm_error_10 = 100 * (-i(vpc_mm10) / 100n - 1)
print mm_error_1 mm_error_2 mm_error_3 mm_error_4 mm_error_5
print mm_error_6 mm_error_7 mm_error_8 mm_error_9 mm_error_10

* sink error against pc, down to the gap dip at ss_cold
dc vpc_sweep 0.15 0.6 0.01
let sweep_error = 100 * (-i(vpc_sweep) / 100n - 1)
meas dc pc_error_min_pct min sweep_error from=0.2 to=0.6
meas dc pc_error_max_pct max sweep_error from=0.2 to=0.6
meas dc pc_error_at_0p16_pct find sweep_error at=0.16
meas dc pc_error_at_0p2_pct find sweep_error at=0.2
meas dc pc_error_at_0p6_pct find sweep_error at=0.6

* output lifted above the diode voltage
dc vss_lift 0 1.2 0.005
let lift_shift = 100 * (i(vpc_lift) / i(vpc_lift)[0] - 1)
let diode_v = v(xlift.gate_n)[0]
meas dc lift_error_at_0p1_pct find lift_shift at=0.1
meas dc compliance_lift_v when lift_shift=-0.1 fall=1
print diode_v

* gaps and reset pulses on the replica drain
tran 2n 21u 0 10n
meas tran pc_gap_start  find v(pc) at=19u
meas tran pc_gap_end    find v(pc) at=20u
meas tran charge_period integ i(vidi) from=10.5u to=20.5u
let pc_gap_drop_mv   = (pc_gap_start - pc_gap_end) / 1m
let period_sink_na   = charge_period / 10u / 1n
let period_error_pct = 100 * (charge_period / 1p - 1)
print pc_gap_drop_mv period_sink_na period_error_pct
.endc

.end

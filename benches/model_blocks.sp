balpfm model blocks: integ capacitance, injection slopes, mirror, comparator noise
* ============================================================================
* model_blocks.sp: small-signal blocks behind the real-number model
* ============================================================================
*
* Run by benches/model.py, which puts the corner's header and cell netlist
* in front. Four separate islands share one circuit.

.param code = 0
.param idi  = 20n
.param rep  = 0

Vdd      vdd      0        {vdd}
Vth      vth      0        0.75
Vvrst    vrst     0        1.05
Vbdi     vbdi     0        0.80

* ----------------------------------------------------------------------------
* Integration node with every load of balpfm_core.sp, hold and reset open
* ----------------------------------------------------------------------------
Vhold    hold     0        {vdd}
Vcal     cal      0        0
Vrstb    rst_b    0        {vdd}
Vpd      pd       0        0.35
Vpc      pc       0        0.35
Vtrim0   trim0    0        {vdd*(floor(code/1)  - 2*floor(code/2))}
Vtrim1   trim1    0        {vdd*(floor(code/2)  - 2*floor(code/4))}
Vtrim2   trim2    0        {vdd*(floor(code/4)  - 2*floor(code/8))}
Vtrim3   trim3    0        {vdd*(floor(code/8)  - 2*floor(code/16))}
Vtrim4   trim4    0        {vdd*(floor(code/16) - 2*floor(code/32))}
xdi      pd pc integ vbdi hold cal vdd 0                            balpfm_di
xcap     integ vrst rst_b trim0 trim1 trim2 trim3 trim4 vdd 0       balpfm_capbank
xcmp     vth integ trip vdd 0                                       balpfm_comparator
Ctrip    trip     0        2.5f
Cwire    integ    0        3.7f

* 1 GOhm holds integ at mid-swing and is 0.04 % of its reactance at 1 MHz
Vmid     mid      0        0.90
Rmid     mid      integ    1G
Iac      0        integ    dc 0 ac 1

* ----------------------------------------------------------------------------
* Injection NMOS carrying idi into a held integ, from the photodiode node
* (rep = 0) or through the replica from the park node (rep = 1). One
* instance serves both, so that their difference is its own mismatch.
* ----------------------------------------------------------------------------
Vlow     low      0        0
Vinteg2  integ2   0        0.90
Vcal2    cal2     0        {rep*vdd}
xdi2     pd2 pc2 integ2 vbdi low cal2 vdd 0                         balpfm_di
Ipd2     pd2      0        {rep*20n + (1-rep)*idi}
Ipc2     pc2      0        {rep*idi + (1-rep)*20n}

* ----------------------------------------------------------------------------
* Calibration mirror into a park node held at its working level
* ----------------------------------------------------------------------------
Iref     iref     0        1u
Rref     iref     0        1G
Vpcm     pcm      0        dc 0.35 ac 1
xcal     iref pcm vbp vdd 0                                         balpfm_calsrc
Cvbp     vbp      0        15f

* ----------------------------------------------------------------------------
* Comparator at its switching point for .noise
* ----------------------------------------------------------------------------
Vin      inn3     0        dc 0.75 ac 1
xcmp3    vth inn3 trip3 vdd 0                                       balpfm_comparator
Ctrip3   trip3    0        5f

.control
set num_threads=1

* capacitance on integ at code 0 and at each single bit
foreach c 0 1 2 4 8 16
  alterparam code=$c
  reset
  ac lin 1 1meg 1meg
  let cap = 1/(2*pi*1e6*mag(v(integ)))*1e15
  set cap_$c = $&cap
  let cap = mag(i(vpcm))/(2*pi*1e6)*1e15
  set cap_pc = $&cap
  destroy all
end
let cap_code0_ff  = $cap_0
let cap_code1_ff  = $cap_1
let cap_code2_ff  = $cap_2
let cap_code4_ff  = $cap_4
let cap_code8_ff  = $cap_8
let cap_code16_ff = $cap_16

* slopes of the injection NMOS's source level against log current, from
* weak inversion at 20 nA up to the burst after a gap at 200 nA
alterparam code=0
foreach i 20n 200n 1u 3u 10u
  alterparam idi=$i
  reset
  op
  let vpd = v(pd2)
  set vpd_$i = $&vpd
end
let vt_di_mv  = ($vpd_20n - $vpd_200n)/ln(10)*1e3
let vt_di1_mv = ($vpd_200n - $vpd_1u)/ln(5)*1e3
let vt_di2_mv = ($vpd_1u - $vpd_3u)/ln(3)*1e3
let vt_di3_mv = ($vpd_3u - $vpd_10u)/ln(10/3)*1e3
set vt  = $&vt_di_mv
set vt1 = $&vt_di1_mv
set vt2 = $&vt_di2_mv
set vt3 = $&vt_di3_mv

* the same slopes through the replica, from the park node
alterparam rep=1
foreach i 20n 200n 1u 3u 10u
  alterparam idi=$i
  reset
  op
  let vpc = v(pc2)
  set vpc_$i = $&vpc
end
alterparam rep=0
let vt_rdi_mv  = ($vpc_20n - $vpc_200n)/ln(10)*1e3
let vt_rdi1_mv = ($vpc_200n - $vpc_1u)/ln(5)*1e3
let vt_rdi2_mv = ($vpc_1u - $vpc_3u)/ln(3)*1e3
let vt_rdi3_mv = ($vpc_3u - $vpc_10u)/ln(10/3)*1e3

* mirror ratio at this run's mismatch draw
let mirror_ratio = -i(vpcm)/1u
set ratio = $&mirror_ratio
set rvt  = $&vt_rdi_mv
set rvt1 = $&vt_rdi1_mv
set rvt2 = $&vt_rdi2_mv
set rvt3 = $&vt_rdi3_mv

* comparator noise, integrated from 1 kHz to 1 GHz and referred to inn
destroy all
noise v(xcmp3.out,xcmp3.vb) vin dec 10 1k 1G 1
setplot noise2
let comp_noise_uv = inoise_total*1e6
let mirror_ratio  = $ratio
let vt_di_mv      = $vt
let vt_di1_mv     = $vt1
let vt_di2_mv     = $vt2
let vt_di3_mv     = $vt3
let vt_rdi_mv     = $rvt
let vt_rdi1_mv    = $rvt1
let vt_rdi2_mv    = $rvt2
let vt_rdi3_mv    = $rvt3
let cap_pc_ff     = $cap_pc
let cap_code0_ff  = $cap_0
let cap_code1_ff  = $cap_1
let cap_code2_ff  = $cap_2
let cap_code4_ff  = $cap_4
let cap_code8_ff  = $cap_8
let cap_code16_ff = $cap_16
print cap_code0_ff cap_code1_ff cap_code2_ff cap_code4_ff cap_code8_ff cap_code16_ff
print vt_di_mv vt_di1_mv vt_di2_mv vt_di3_mv mirror_ratio comp_noise_uv
print vt_rdi_mv vt_rdi1_mv vt_rdi2_mv vt_rdi3_mv cap_pc_ff
.endc

.end

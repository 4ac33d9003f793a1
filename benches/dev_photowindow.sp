balpfm photocharge window development bench
* ============================================================================
* dev_photowindow.sp: photocharge windows against the DI drain state
* ============================================================================

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------
* Run from the project root after
*   signoff sim signoff/balpfm.toml photocharge --corner ss_cold --out build/signoff/photocharge_ss
* which leaves the extracted leaves in its run folder. The lines below give
* ss_cold.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.param vdd = 1.62
.temp 0

.include build/signoff/photocharge_ss/spec/photocharge/ss_cold/cells.spice
.include spice/balpfm_core.sp

* ----------------------------------------------------------------------------
* Supply, references and photodiode as in the photocharge bench
* ----------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vrst     vrst_s   0        1.05
Rrst     vrst_s   vrst     2k
Vth      vth_s    0        0.75
Rth      vth_s    vth      10k
Vbdi     vbdi_s   0        0.80
Rbdi     vbdi_s   vbdi     10k
Iref     iref     0        1u
Rref     iref     0        1G

.param iph  = 2.17n
.param vpd0 = 0.3555
Ipd      pd       0        {iph}
Cpd      pd       0        2p
.ic v(pd)={vpd0}

* ----------------------------------------------------------------------------
* Sequencer, trim code 16
* ----------------------------------------------------------------------------
Vgap     gap_s    0        pulse(0 {vdd} 9u    1n 1n 999n 10u)
Rgap     gap_s    gap      1k
Vblank   blank_s  0        pulse(0 {vdd} 9.2u  1n 1n 799n 10u)
Rblank   blank_s  blank    1k
Vinit    init_s   0        pwl(0 {vdd} 500n {vdd} 501n 0)
Rinit    init_s   init     1k
Vcal     cal_s    0        0
Rcal     cal_s    cal      1k
Vtrim4   trim4_s  0        {vdd}
Rtrim4   trim4_s  trim4    1k
Rtrim0   trim0    0        1k
Rtrim1   trim1    0        1k
Rtrim2   trim2    0        1k
Rtrim3   trim3    0        1k

xcore    pd pc vbp vrst vth vbdi gap blank cal init
+        trim0 trim1 trim2 trim3 trim4 cnt vdd 0                    balpfm_core
xcal     iref pc vbp vdd 0                                          balpfm_calsrc
cwpc     pc       0        10f
cwvbp    vbp      0        10f
Ccnt     cnt      0        10f

.option trtol=1 chgtol=1e-17
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Every fall of integ through 0.9 V with the DI drain against integ, then
* the error of each window of two counts
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(xcore.integ) v(xcore.xdi.nd) v(pd) i(vrst)
tran 5n 300u

let times = vector(8)
let count = 0
let n = 1
while n le 8
  let tn = -1
  meas tran tn when v(xcore.integ)=0.9 fall=$&n
  if tn gt 0
    let vnd = 0
    meas tran vnd find v(xcore.xdi.nd) at=$&tn
    let since_gap_us = (tn - 9e-6 - 10e-6*floor((tn - 9e-6)/10e-6) - 1.001e-6)*1e6
    let drain_low_mv = (0.9 - vnd)*1e3
    echo fall $&n at $&tn s: $&since_gap_us us after the gap end and the drain $&drain_low_mv mV below integ
    let times[count] = tn
    let count = count + 1
  end
  let n = n + 1
end

let k = 0
while k lt count - 2
  let ta = times[k]
  let tb = times[k + 2]
  let qreset = 0
  let vpda = -1
  let vpdb = -1
  meas tran qreset integ i(vrst) from=$&ta to=$&tb
  meas tran vpda find v(pd) at=$&ta
  meas tran vpdb find v(pd) at=$&tb
  if qreset lt 0 and vpda gt 0 and vpdb gt 0
    let qpd = 2.17e-9*(tb - ta) + 2e-12*(vpdb - vpda)
    let error_pct = (-qreset/qpd - 1)*100
    let first = k + 1
    let last = k + 3
    echo window from fall $&first to fall $&last: $&error_pct %
  end
  let k = k + 1
end
.endc

.end

balpfm photocharge: photocharge kept through gaps and resets, 2 nA to 200 nA
* ============================================================================
* photocharge.sp: charge reaching integ against charge leaving the photodiode
* ============================================================================

.include ../spice/balpfm_core.sp

* ----------------------------------------------------------------------------
* Supply and references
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

* ----------------------------------------------------------------------------
* Photodiode
* ----------------------------------------------------------------------------
.param iph  = 2.17n
.param vpd0 = 0.3
Ipd      pd       0        {iph}
Cpd      pd       0        2p
.ic v(pd)={vpd0}

* The photodiode starts where the injection NMOS carries iph; a copy of the
* injection path gives that level
Vlow2    low2     0        0
Vinteg2  integ2   0        0.90
xdi2     pd2 pc2 integ2 vbdi low2 low2 vdd 0                        balpfm_di
Ipd2     pd2      0        {iph}
Vpc2     pc2      0        0.35

* ----------------------------------------------------------------------------
* Sequencer as in the channel, trim code 16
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

* ----------------------------------------------------------------------------
* Core with its calibration source; the counter's clock input as a load
* ----------------------------------------------------------------------------
xcore    pd pc vbp vrst vth vbdi gap blank cal init
+        trim0 trim1 trim2 trim3 trim4 cnt vdd 0                    balpfm_core
xcal     iref pc vbp vdd 0                                          balpfm_calsrc
cwpc     pc       0        3.1f
cwvbp    vbp      0        18.4f
Ccnt     cnt      0        10f

* The one-shot's latch needs the tight truncation error; no counter is
* read, so 5 ns steps serve
* KLU solves the matrix, which takes less CPU
.option trtol=1 chgtol=1e-17 klu

* The default gmin of 1e-12 S puts about 1 pA on every junction, 0.09 % of
* 2 nA in this core, so it is lowered as in the dark bench
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Each current runs from the init release; the window opens and closes where
* integ falls through 0.9 V, so the residue on integ cancels and the charge
* reaching integ is what the reset reference supplies. The charge leaving
* the photodiode node through the injection NMOS is I x T plus the change
* of the 2 pF node, so parked charge still on the way is counted.
*
* A crossing within 0.5 us of the end of a gap or of init is skipped. There
* the step of charge sharing with the DI drain can carry integ through
* 0.9 V while the drain is still up to 0.4 V low, and the charge that
* refills it would count as photocharge (about 0.8 fC, 0.3 % of a window
* at 2 nA).
* ----------------------------------------------------------------------------
.control
let currents  = vector(4)
let currents[0] = 2.17e-9
let currents[1] = 21.3e-9
let currents[2] = 63.7e-9
let currents[3] = 197e-9
let windows   = vector(4)
let windows[0] = 2
let windows[1] = 6
let windows[2] = 16
let windows[3] = 40
let stops     = vector(4)
let stops[0] = 300e-6
let stops[1] = 80e-6
let stops[2] = 40e-6
let stops[3] = 40e-6
let errors    = vector(4)
let worst     = 0
let complete  = 0

* gap and init timing of the sources above
let period    = 10e-6
let gapstart  = 9e-6
let quiet     = 1.501e-6
let initquiet = 1.001e-6

let k = 0
while k < 4
  let current = currents[k]
  let stop = stops[k]
  alterparam iph = $&current
  reset
  op
  let vstart = v(pd2)
  alterparam vpd0 = $&vstart
  reset
  tran 5n $&stop

  * first quiet crossing, then the first quiet one a window later
  let ta = -1
  let tb = -1
  let na = 0
  let n = 1
  let more = 1
  while more
    let tn = -1
    meas tran tn when v(xcore.integ)=0.9 fall=$&n
    if tn lt 0
      let more = 0
    else
      let since = tn - gapstart - period*floor((tn - gapstart)/period)
      if since gt quiet and tn gt initquiet
        if ta lt 0
          let ta = tn
          let na = n
        else
          if n - na ge windows[k]
            let tb = tn
            let more = 0
          end
        end
      end
      let n = n + 1
    end
  end

  * a failed meas keeps its old value, so each starts from one that is
  * rejected
  let qreset = 0
  let vpda = -1
  let vpdb = -1
  if tb gt 0
    meas tran qreset integ i(vrst) from=$&ta to=$&tb
    meas tran vpda find v(pd) at=$&ta
    meas tran vpdb find v(pd) at=$&tb
  end
  if qreset lt 0 and vpda gt 0 and vpdb gt 0
    let qpd = current*(tb - ta) + 2e-12*(vpdb - vpda)
    let errors[k] = (-qreset/qpd - 1)*100
    if abs(errors[k]) gt abs(worst)
      let worst = errors[k]
    end
    let complete = complete + 1
  else
    echo photocharge: no quiet window at $&current A
  end

  let k = k + 1
end

* the figures are left out, so the row fails, unless every current had its
* window
if complete eq 4
  let photo_error_2na_pct  = errors[0]
  let photo_error_21na_pct = errors[1]
  let photo_error_64na_pct = errors[2]
  let photo_error_197na_pct = errors[3]
  let photo_range_pct = worst
  print photo_error_2na_pct photo_error_21na_pct photo_error_64na_pct photo_error_197na_pct
  print photo_range_pct
end
.endc

.end

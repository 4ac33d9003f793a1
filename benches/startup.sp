balpfm startup: self-biased comparator after a 10 us supply ramp
* ============================================================================
* startup.sp: comparator bias current after power-up
* ============================================================================

* ----------------------------------------------------------------------------
* Supply ramp and references
* ----------------------------------------------------------------------------
Vdd      vdd      0        pwl(0 0 10u {vdd})
Vth      vth_s    0        0.75
Rth      vth_s    vth      10k
Iref     iref     0        1u
Rref     iref     0        1G

* ----------------------------------------------------------------------------
* Two comparators, each with its own one-shot and bias: integ held at the
* reset level through the reset reference's resistance, and integ floating
* from 0 V on the capacitor bank, which the one-shot then resets
* ----------------------------------------------------------------------------
Vrst     vrst_s   0        1.05
Rrst     vrst_s   integr   2k
Cintegr  integr   0        400f
Rrstf    vrst_s   vrstf    2k
xcapf    integf vrstf rstf 0 0 0 0 0 vdd 0                          balpfm_capbank
cwintegf integf   0        3.7f

Vcmpr    vdd      vdd_cmpr 0
Vcmpf    vdd      vdd_cmpf 0
xcmpr    vth integr tripr vdd_cmpr 0                                balpfm_comparator
xcmpf    vth integf tripf vdd_cmpf 0                                balpfm_comparator
xosr     tripr 0 0 0 vbpr holdr rstr cntr vdd 0                     balpfm_oneshot
xosf     tripf 0 0 0 vbpf holdf rstf cntf vdd 0                     balpfm_oneshot
xcalr    iref pcr vbpr vdd 0                                        balpfm_calsrc
xcalf    iref pcf vbpf vdd 0                                        balpfm_calsrc

* one-shot and calibration loads
cwtripr  tripr    0        2f
cwtripf  tripf    0        2f
cwvbpr   vbpr     0        10f
cwvbpf   vbpf     0        10f
Cholr    holdr    0        10f
Cholf    holdf    0        10f
Crstr    rstr     0        15f
Crstf    rstf     0        15f
Ccntr    cntr     0        15f
Ccntf    cntf     0        15f
Cpcr     pcr      0        1p
Cpcf     pcf      0        1p

* ----------------------------------------------------------------------------
* Last exit of the comparator current from a 10 % band around its final
* value, counted from 90 % of vdd; the supply current of the comparator is
* its two tail currents, since the output inverters rest at the rails
* ----------------------------------------------------------------------------
.control
tran 5n 60u
let vfinal = v(vdd)[length(v(vdd)) - 1]
let vtarget = 0.9*vfinal
meas tran tsupply when v(vdd)=$&vtarget rise=1

* integ at the reset level
meas tran ireset avg i(vcmpr) from=50u to=60u
let band_reset = abs(i(vcmpr)/ireset - 1) - 0.1
meas tran treset when band_reset=0 cross=last
let comparator_reset_ua = ireset*1e6
let startup_reset_us = (treset - tsupply)*1e6

* integ floating from 0 V
meas tran ifloat avg i(vcmpf) from=50u to=60u
let band_float = abs(i(vcmpf)/ifloat - 1) - 0.1
meas tran tfloat when band_float=0 cross=last
let comparator_float_ua = ifloat*1e6
let startup_float_us = (tfloat - tsupply)*1e6
let integ_float_v = v(integf)[length(v(integf)) - 1]

* A negative figure means the current was settled before the supply
* reached 90 %, and is printed as it is.
let startup_us = startup_reset_us
if startup_float_us gt startup_us
  let startup_us = startup_float_us
end
print comparator_reset_ua comparator_float_ua integ_float_v
print startup_reset_us startup_float_us startup_us
.endc

.end

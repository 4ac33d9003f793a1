balpfm startup: self-biased comparator after a 10 us supply ramp
* ============================================================================
* startup.sp: comparator bias current after power-up
* ============================================================================

* ----------------------------------------------------------------------------
* Supply ramp and references
* ----------------------------------------------------------------------------
Vdd      vdd      0        pwl(0 0 10u {vdd})
Vcmp     vdd      vdd_cmp  0
Vth      vth_s    0        0.75
Rth      vth_s    vth      10k
Vinteg   integ_s  0        0.90
Rinteg   integ_s  integ    1k
Cinteg   integ    0        400f
Iref     iref     0        1u
Rref     iref     0        1G

* ----------------------------------------------------------------------------
* Comparator with the one-shot as its load
* ----------------------------------------------------------------------------
xcmp     vth integ trip vdd_cmp 0                                   balpfm_comparator
xos      trip 0 0 0 vbp hold rst_b cnt vdd 0                        balpfm_oneshot
xcal     iref pc vbp vdd 0                                          balpfm_calsrc
cwtrip   trip     0        2f
cwvbp    vbp      0        10f
Chold    hold     0        10f
Crst     rst_b    0        15f
Ccnt     cnt      0        15f
Cpc      pc       0        1p

* ----------------------------------------------------------------------------
* Time from 90 % of vdd to 90 % of the final comparator current
* ----------------------------------------------------------------------------
.control
tran 5n 40u
meas tran ifinal avg i(vcmp) from=35u to=40u
let target = 0.9*ifinal
meas tran tbias when i(vcmp)=$&target cross=last
let vfinal = v(vdd)[length(v(vdd)) - 1]
let vtarget = 0.9*vfinal
meas tran tsupply when v(vdd)=$&vtarget rise=1
let comparator_ua = ifinal*1e6
print comparator_ua
* A bias that is already at 90 % when the supply is counts as started.
let startup_us = (tbias - tsupply)*1e6
if startup_us lt 0
  let startup_us = 0
end
print startup_us
.endc

.end

balpfm mirror: calibration sink against 100 nA, one mismatch sample
* ============================================================================
* mirror.sp: ratio error of the calibration mirror
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, reference and the park node held at its working level
* ----------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Iref     iref     0        1u
Rref     iref     0        1G
Vpc      pc       0        0.35

xcal     iref pc vbp vdd 0                                          balpfm_calsrc
Cvbp     vbp      0        15f

* ----------------------------------------------------------------------------
* Sink into pc against a tenth of iref
* ----------------------------------------------------------------------------
.control
op
let ratio_error_pct = 100*(-i(vpc)/100n - 1)
print ratio_error_pct
.endc

.end

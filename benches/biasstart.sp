balpfm biasstart: calibration sink and one-shot bias after a 10 us supply ramp
* ============================================================================
* biasstart.sp: settling of the calibration source after power-up
* ============================================================================

* ----------------------------------------------------------------------------
* Supply ramp, reference and the park node held at its working level
* ----------------------------------------------------------------------------
Vdd      vdd      0        pwl(0 0 10u {vdd})
Iref     iref     0        1u
Rref     iref     0        1G
Vpc      pc       0        0.35

* ----------------------------------------------------------------------------
* Calibration source with the idle one-shot on vbp
* ----------------------------------------------------------------------------
xcal     iref pc vbp vdd 0                                          balpfm_calsrc
xos      0 0 0 vdd vbp hold rst_b cnt vdd 0                         balpfm_oneshot
* the core's (1.2 fF) and the channel's (18.4 fF) wiring on vbp, make wireloads
cwvbp    vbp      0        19.6f
Chold    hold     0        10f
Crst     rst_b    0        15f
Ccnt     cnt      0        15f

* ----------------------------------------------------------------------------
* Time from 90 % of vdd to the sink and vbp within 1 % of their final values
* ----------------------------------------------------------------------------
.control
tran 20n 400u
let vfinal = v(vdd)[length(v(vdd)) - 1]
let vtarget = 0.9*vfinal
meas tran tsupply when v(vdd)=$&vtarget rise=1

* the sink is drawn out of pc, so it reads negative in Vpc
let sink = -i(vpc)
meas tran sinkfinal avg sink from=380u to=400u
let sink_error = abs(sink/sinkfinal - 1) - 0.01
meas tran tsink when sink_error=0 cross=last
let sink_na = sinkfinal*1e9
let sink_startup_us = (tsink - tsupply)*1e6

let drop = v(vdd) - v(vbp)
meas tran dropfinal avg drop from=380u to=400u
let drop_error = abs(drop/dropfinal - 1) - 0.01
meas tran tvbp when drop_error=0 cross=last
let vbp_startup_us = (tvbp - tsupply)*1e6
print sink_na sink_startup_us vbp_startup_us
.endc

.end

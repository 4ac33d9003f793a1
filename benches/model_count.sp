balpfm model count: charge a count at code 16, two currents and calibration
* ============================================================================
* model_count.sp: count charge, crossing delay and hold pulse for the model
* ============================================================================
*
* Run by benches/model.py, which puts the corner's header and cell netlist
* in front. The core converts with no gaps, so once the resets are periodic
* each period draws exactly one count's charge.

.include ../spice/balpfm_core.sp

.param iph     = 50n
.param vpd0    = 0.3
.param vpc0    = 0.3
.param calmode = 0

Vdd      vdd      0        {vdd}
Vrst     vrst_s   0        1.05
Rrst     vrst_s   vrst     2k
Vth      vth_s    0        0.75
Rth      vth_s    vth      10k
Vbdi     vbdi_s   0        0.80
Rbdi     vbdi_s   vbdi     10k
Iref     iref     0        1u
Rref     iref     0        1G

Ipd      pd       0        {iph}
Cpd      pd       0        2p
.ic v(pd)={vpd0} v(pc)={vpc0}

* The photodiode must start where the injection NMOS carries iph, or the
* charge it settles by returns in the measured periods. A copy of the
* injection path into a held integ gives that level from an operating point,
* and in calibration the park node's level through the replica.
Vlow2    low2     0        0
Vinteg2  integ2   0        0.90
xdi2     pd2 pc2 integ2 vbdi low2 cal vdd 0                         balpfm_di
Ipd2     pd2      0        {iph}
Ipc2     pc2      0        {calmode*iph + (1-calmode)*100n}

Vgap     gap      0        0
Vblank   blank    0        0
Vcal     cal      0        {calmode*vdd}
Vinit    init_s   0        pwl(0 {vdd} 500n {vdd} 501n 0)
Rinit    init_s   init     1k
Vhigh    high     0        {vdd}
Vlow     low      0        0

* code 16, the middle of the trim range
xcore    pd pc vbp vrst vth vbdi gap blank cal init
+        low low low low high cnt vdd 0                             balpfm_core
xcal     iref pcs vbp vdd 0                                         balpfm_calsrc
Vsink    pcs      pc       0
Ccnt     cnt      0        5f

* as in countcharge.sp: the one-shot's latch needs the tight truncation error
* KLU solves the matrix, which takes less CPU
.option trtol=1 chgtol=1e-17 klu

.control
set num_threads=1

* 50 nA: periods 2 to 5
alterparam iph=50n
reset
op
let vstart = v(pd2)
let vpark  = v(pc2)
alterparam vpd0 = $&vstart
alterparam vpc0 = $&vpark
reset
tran 5n 16u
unlet tfirst tlast
meas tran tfirst when v(xcore.rst_b)=0.9 fall=2
meas tran tlast  when v(xcore.rst_b)=0.9 fall=5
let q = 50e-9*(tlast - tfirst)/3*1e15
set q50 = $&q

* 200 nA: periods 4 to 10, crossing delay and hold pulse of the fifth
alterparam iph=200n
reset
op
let vstart = v(pd2)
let vpark  = v(pc2)
alterparam vpd0 = $&vstart
alterparam vpc0 = $&vpark
reset
tran 5n 9u
unlet tfirst tlast tdelay thold
meas tran tfirst when v(xcore.rst_b)=0.9 fall=4
meas tran tlast  when v(xcore.rst_b)=0.9 fall=10
meas tran tdelay trig v(xcore.integ) val=0.75 fall=5 targ v(xcore.hold) val=0.9 rise=5
meas tran thold  trig v(xcore.hold) val=0.9 rise=5 targ v(xcore.hold) val=0.9 fall=6
let q = 200e-9*(tlast - tfirst)/6*1e15
set q200 = $&q
let crossing = tdelay*1e9
set crossing_ns = $&crossing
let hold = thold*1e9
set hold_ns = $&hold

* calibration: the sink's own current through the replica path, periods
* 3 to 9, the sink's mean current taken over the same whole periods
alterparam calmode=1
alterparam iph=100n
reset
op
let vstart = v(pd2)
let vpark  = v(pc2)
alterparam vpd0 = $&vstart
alterparam vpc0 = $&vpark
reset
tran 5n 14u
unlet tfirst tlast isink
meas tran tfirst when v(xcore.rst_b)=0.9 fall=3
meas tran tlast  when v(xcore.rst_b)=0.9 fall=9
meas tran isink avg i(vsink) from=tfirst to=tlast
let charge_cal_fc    = abs(isink)*(tlast - tfirst)/6*1e15
let cal_current_na   = abs(isink)*1e9
let charge_50n_fc    = $q50
let charge_200n_fc   = $q200
let crossing_ns      = $crossing_ns
let hold_ns          = $hold_ns
print charge_50n_fc charge_200n_fc crossing_ns hold_ns charge_cal_fc cal_current_na
.endc

.end

balpfm core trip: threshold crossing to hold switch opening on the core alone
* ============================================================================
* core_trip.sp: crossing delay of the drawn core, 0.5 mV/ns
* ============================================================================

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

* vbp is made as the calibration source makes it, by a kit PMOS diode
* carrying 100 nA from the bench
Ibp      vbp      0        100n
xbp      vbp vbp vdd vdd  sky130_fd_pr__pfet_01v8_lvt l=1 w=1 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Cvbp     vbp      0        10f

* the park node as the calibration sink leaves it
Ipc      pc       0        100n
Cpc      pc       0        2p
.ic v(pc)=0.3

* ----------------------------------------------------------------------------
* Photodiode current, set by the control block for 0.5 mV/ns on integ
* ----------------------------------------------------------------------------
.param iph = 200n
Ipd      pd       0        {iph}
Cpd      pd       0        2p
.ic v(pd)=0.3

Vgap     gap_s    0        0
Rgap     gap_s    gap      1k
Vblank   blank_s  0        0
Rblank   blank_s  blank    1k
Vinit    init_s   0        pwl(0 {vdd} 200n {vdd} 201n 0)
Rinit    init_s   init     1k
Vcal     cal_s    0        0
Rcal     cal_s    cal      1k
Vtrim    trim_s   0        0
Rtrim    trim_s   trim     1k
Vtrim4   trim4_s  0        {vdd}
Rtrim4   trim4_s  trim4    1k

xcore    pd pc vbp vrst vth vbdi gap blank cal init
+        trim trim trim trim trim4 cnt vdd 0                        balpfm_core
Ccnt     cnt      0        5f

.option trtol=1 chgtol=1e-17

* ----------------------------------------------------------------------------
* Third crossing of vth, once pd has settled, to the hold switch gate at
* vdd/2. The capacitance on integ moves with the corner, so a first run
* measures the slope 20 ns before the crossing and the photocurrent is
* scaled to give 0.5 mV/ns in the second. The measures of the first run are
* cleared before the second, so that a failure there cannot reuse them.
* ----------------------------------------------------------------------------
.control
let half = 0
let iph_now = 200e-9
repeat 2
  alterparam iph = $&iph_now
  reset
  tran 1n 4u
  unlet tcross vbefore
  let half = v(vdd)[0]/2
  meas tran tcross when v(xcore.integ)=0.75 fall=3
  let tstart = tcross - 20n
  meas tran vbefore find v(xcore.integ) at=$&tstart
  let slope_mv_ns = (vbefore - 0.75)*1e3/20
  let iph_now = iph_now*0.5/slope_mv_ns
end
meas tran topen when v(xcore.xdi.hs)=$&half fall=1 from=$&tcross
let delay_ns = (topen - tcross)*1e9
print delay_ns slope_mv_ns
.endc

.end

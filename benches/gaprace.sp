balpfm gaprace: late decisions on a frozen integ against the read and clear
* ============================================================================
* gaprace.sp: counts read against reset pulses around a gap at 2 nA
* ============================================================================
*
* A first run finds when trip rises with integ started at 0.76 V, and the
* level of integ then. The gap is placed at that time, and integ is started
* higher by delta. The hold switch pulls integ down by about 650 uV
* as it opens, so deltas above that leave integ frozen just above the
* level at which trip rose. A 20 pA sink moves the frozen integ 50 uV/us,
* so some runs decide late in the gap, against the read and the clear.
* Every reset pulse must be read exactly once. frozen_uv is integ 100 ns
* into the gap less the level at which trip rose in the first run.

.include ../spice/balpfm_core.sp
.include ../spice/balpfm.sp

.param vstart = 0.76
.param tgap   = 200u

* ----------------------------------------------------------------------------
* Supply and references; vrst sets the start level during init
* ----------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vrst     vrst_s   0        pwl(0 {vstart} 600n {vstart} 700n 1.05)
Rrst     vrst_s   vrst     2k
Vth      vth_s    0        0.75
Rth      vth_s    vth      10k
Vbdi     vbdi_s   0        0.80
Rbdi     vbdi_s   vbdi     10k
Iref     iref     0        1u
Rref     iref     0        1G

Ipd      pd       0        2n
Cpd      pd       0        2p
.ic v(pd)=0.4
Isink    xdut.xcore.integ 0 20p

* ----------------------------------------------------------------------------
* Two gaps, 3 us apart, the first at tgap; the counter is cleared in init
* ----------------------------------------------------------------------------
Vgap     gap_s    0        pulse(0 {vdd} {tgap}      1n 1n 999n 3u)
Rgap     gap_s    gap      1k
Vblank   blank_s  0        pulse(0 {vdd} {tgap+200n} 1n 1n 799n 3u)
Rblank   blank_s  blank    1k
Vclr     clr_s    0        pwl(0 {vdd} 400n {vdd} 401n 0 {tgap+600n} 0 {tgap+601n} {vdd}
+                          {tgap+700n} {vdd} {tgap+701n} 0 {tgap+3.6u} 0 {tgap+3.601u} {vdd}
+                          {tgap+3.7u} {vdd} {tgap+3.701u} 0)
Rclr     clr_s    clr      1k
Vinit    init_s   0        pwl(0 {vdd} 500n {vdd} 501n 0)
Rinit    init_s   init     1k
Vcal     cal_s    0        0
Rcal     cal_s    cal      1k
Vtrim    trim_s   0        0
Rtrim    trim_s   trim     1k
Vtrim4   trim4_s  0        {vdd}
Rtrim4   trim4_s  trim4    1k

xdut     pd vrst vth vbdi iref gap blank clr cal init
+        trim trim trim trim trim4 count0 count1 count2 count3 count4 vdd 0 balpfm
Cload0   count0   0        5f
Cload1   count1   0        5f
Cload2   count2   0        5f
Cload3   count3   0        5f
Cload4   count4   0        5f

Bread    reading  0        v = v(count0) + 2*v(count1) + 4*v(count2) + 8*v(count3) + 16*v(count4)
Breset   resetting 0       v = (v(vdd) - v(xdut.xcore.rst_b))/v(vdd)

* ----------------------------------------------------------------------------
* Crossing time from 0.80 V, then a sweep of the level at the gap start
* ----------------------------------------------------------------------------
* The truncation error is held tight, down to the charge of a flip-flop's
* inner node, and steps are held to 1 ns. With the defaults (trtol 7, chgtol
* 1e-14), or with 5 ns steps at ss_cold, a clock edge that the circuit makes
* itself can fall inside one step, and the counter's latches settle in the
* wrong state.
.option trtol=1 chgtol=1e-17

.control
tran 1n 8u
meas tran tcross when v(xdut.xcore.trip)=0.9 rise=1 from=0.6u
meas tran vtrip  find v(xdut.xcore.integ) at=$&tcross
meas tran tfall  when v(xdut.xcore.rst_b)=0.9 fall=1 from=0.6u
meas tran trise  when v(xdut.xcore.rst_b)=0.9 rise=1 from=0.6u

* Each analysis is a plot of its own, so these are carried as variables.
let width = trise - tfall
let tread1 = tcross + 500e-9
let tread2 = tcross + 3.5e-6
let tstop = tcross + 4e-6
let tfrozen = tcross + 100e-9
set width = $&width
set tgap = $&tcross
set tread1 = $&tread1
set tread2 = $&tread2
set tstop = $&tstop
set tfrozen = $&tfrozen
set vtrip = $&vtrip
set slips = 0
alterparam tgap=$tgap

foreach delta 0 700e-6 715e-6 720e-6 725e-6 730e-6 735e-6 740e-6 750e-6 1000e-6
  let level = 0.76 + $delta
  alterparam vstart=$&level
  reset
  tran 1n $tstop
  meas tran lowtime1 integ v(resetting) from=0.6u to=$tread1
  meas tran lowtime2 integ v(resetting) from=$tread1 to=$tread2
  meas tran reading1 find v(reading) at=$tread1
  meas tran reading2 find v(reading) at=$tread2
  meas tran ttrip when v(xdut.xcore.trip)=0.9 rise=1 from=0.6u
  meas tran vfrozen find v(xdut.xcore.integ) at=$tfrozen
  let delta_uv = $delta*1e6
  let frozen_uv = (vfrozen - $vtrip)*1e6
  let trip_ns = (ttrip - $tgap)*1e9
  let pulses1 = floor(lowtime1/$width + 0.5)
  let pulses2 = floor(lowtime2/$width + 0.5)
  let read1 = floor(reading1/v(vdd)[0] + 0.5)
  let read2 = floor(reading2/v(vdd)[0] + 0.5)
  print delta_uv frozen_uv trip_ns pulses1 read1 pulses2 read2
  let slips = $slips + abs(read1 - pulses1) + abs(read2 - pulses2)
  set slips = $&slips
end
let count_slips = $slips
print count_slips
.endc

.end

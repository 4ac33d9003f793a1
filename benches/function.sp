balpfm function: whole channel converting 100 nA at trim code 16
* ============================================================================
* function.sp: conversion error and power at 100 nA
* ============================================================================

.include ../spice/balpfm_core.sp
.include ../spice/balpfm.sp

.param iph  = 100n
.param code = 16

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
Ipd      pd       0        {iph}
Cpd      pd       0        2p
.ic v(pd)=0.3

* ----------------------------------------------------------------------------
* Sequencer: 9 us integration, 1 us gap, read at 500 ns, clear 600 to 700 ns
* ----------------------------------------------------------------------------
Vgap     gap_s    0        pulse(0 {vdd} 9u    1n 1n 999n 10u)
Rgap     gap_s    gap      1k
Vblank   blank_s  0        pulse(0 {vdd} 9.2u  1n 1n 799n 10u)
Rblank   blank_s  blank    1k
Vclr     clr_s    0        pulse(0 {vdd} 9.6u  1n 1n 99n  10u)
Rclr     clr_s    clr      1k
Vinit    init_s   0        pwl(0 {vdd} 500n {vdd} 501n 0)
Rinit    init_s   init     1k
Vcal     cal_s    0        0
Rcal     cal_s    cal      1k

* trim code
Vtrim0   trim0_s  0        {vdd*(floor(code/1)  - 2*floor(code/2))}
Vtrim1   trim1_s  0        {vdd*(floor(code/2)  - 2*floor(code/4))}
Vtrim2   trim2_s  0        {vdd*(floor(code/4)  - 2*floor(code/8))}
Vtrim3   trim3_s  0        {vdd*(floor(code/8)  - 2*floor(code/16))}
Vtrim4   trim4_s  0        {vdd*(floor(code/16) - 2*floor(code/32))}
Rtrim0   trim0_s  trim0    1k
Rtrim1   trim1_s  trim1    1k
Rtrim2   trim2_s  trim2    1k
Rtrim3   trim3_s  trim3    1k
Rtrim4   trim4_s  trim4    1k

* ----------------------------------------------------------------------------
* Channel, count outputs loaded by the logic's inputs
* ----------------------------------------------------------------------------
xdut     pd vrst vth vbdi iref gap blank clr cal init
+        trim0 trim1 trim2 trim3 trim4 count0 count1 count2 count3 count4 vdd 0 balpfm
Cload0   count0   0        5f
Cload1   count1   0        5f
Cload2   count2   0        5f
Cload3   count3   0        5f
Cload4   count4   0        5f

* count as the logic reads it, and reset pulses, in units of vdd
Bread    reading  0        v = v(count0) + 2*v(count1) + 4*v(count2) + 8*v(count3) + 16*v(count4)
Breset   resetting 0       v = (v(vdd) - v(xdut.xcore.rst_b))/v(vdd)

* The truncation error is held tight, down to the charge of a flip-flop's
* inner node, and steps are held to 1 ns. With the defaults (trtol 7, chgtol
* 1e-14), or with 5 ns steps at ss_cold, a clock edge that the circuit makes
* itself can fall inside one step, and the counter's latches settle in the
* wrong state.
.option trtol=1 chgtol=1e-17
.tran 1n 100u

* ----------------------------------------------------------------------------
* Counts read in each gap; sub-integrations 1 and 2 settle
* ----------------------------------------------------------------------------
.meas tran read1  find v(reading) at=9.5u
.meas tran read2  find v(reading) at=19.5u
.meas tran read3  find v(reading) at=29.5u
.meas tran read4  find v(reading) at=39.5u
.meas tran read5  find v(reading) at=49.5u
.meas tran read6  find v(reading) at=59.5u
.meas tran read7  find v(reading) at=69.5u
.meas tran read8  find v(reading) at=79.5u
.meas tran read9  find v(reading) at=89.5u
.meas tran read10 find v(reading) at=99.5u

.meas tran sub1  param='floor(read1/vdd + 0.5)'
.meas tran sub2  param='floor(read2/vdd + 0.5)'
.meas tran sub3  param='floor(read3/vdd + 0.5)'
.meas tran sub4  param='floor(read4/vdd + 0.5)'
.meas tran sub5  param='floor(read5/vdd + 0.5)'
.meas tran sub6  param='floor(read6/vdd + 0.5)'
.meas tran sub7  param='floor(read7/vdd + 0.5)'
.meas tran sub8  param='floor(read8/vdd + 0.5)'
.meas tran sub9  param='floor(read9/vdd + 0.5)'
.meas tran sub10 param='floor(read10/vdd + 0.5)'
.meas tran counts  param='sub3 + sub4 + sub5 + sub6 + sub7 + sub8 + sub9 + sub10'

* reset pulses between reads, in widths of the first measured pulse
.meas tran tfall       when v(xdut.xcore.rst_b)='vdd/2' fall=1 from=19.5u
.meas tran trise       when v(xdut.xcore.rst_b)='vdd/2' rise=1 from=19.5u
.meas tran pulses      integ v(resetting) from=19.5u to=99.5u
.meas tran resets      param='floor(pulses/(trise - tfall) + 0.5)'
.meas tran lost_counts param='resets - counts'

* residue at mid-gap before and after the eight measured sub-integrations
.meas tran va find v(xdut.xcore.integ) at=19.5u
.meas tran vb find v(xdut.xcore.integ) at=99.5u
.meas tran reading_na param='(counts*120e-15 + 400e-15*(va - vb))/80e-6*1e9'
.meas tran count_error_pct param='100*(reading_na*1e-9/iph - 1)'

* charge the photodiode path removed, as in the calcharge bench
.meas tran qreset integ i(Vrst) from=19.5u to=99.5u
.meas tran photo_error_pct param='((-qreset + 400e-15*(va - vb))/(iph*80e-6) - 1)*100'

* supply power over the measured window, references excluded
.meas tran isupply avg i(Vdd) from=19.5u to=99.5u
.meas tran power_uw param='-isupply*vdd*1e6'

.end

balpfm dark: output with no photocurrent, from three starting levels
* ============================================================================
* dark.sp: dark current on integ at one gap phase
* ============================================================================
*
* The operating point holds integ at the start level with the one-shot idle,
* so the photodiode node settles there with the direct-injection path
* connected. A start through init would leave the photodiode node where its
* operating point floated, and its slow return would read as nanoamperes of
* dark output. The default gmin of 1e-12 S would add about 1 pA a junction,
* so it is lowered.

.include ../spice/balpfm_core.sp
.include ../spice/balpfm.sp

.option gmin=1e-15

* The truncation error is held tight, down to the charge of a flip-flop's
* inner node. With the defaults (trtol 7, chgtol 1e-14) a clock edge that the
* circuit makes itself can fall inside one step, and the latches
* settle in the wrong state.
* KLU solves the matrix, which takes less CPU
.option trtol=1 chgtol=1e-17 klu
.param vstart = 0.80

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
* Photodiode, dark
* ----------------------------------------------------------------------------
Ipd      pd       0        0
Cpd      pd       0        2p
.ic v(xdut.xcore.integ)={vstart} v(xdut.xcore.xos.pulse)=0

* ----------------------------------------------------------------------------
* Sequencer, as in the function bench
* ----------------------------------------------------------------------------
Vgap     gap_s    0        pulse(0 {vdd} 9u    1n 1n 999n 10u)
Rgap     gap_s    gap      1k
Vblank   blank_s  0        pulse(0 {vdd} 9.2u  1n 1n 799n 10u)
Rblank   blank_s  blank    1k
Vclr     clr_s    0        pulse(0 {vdd} 9.6u  1n 1n 99n  10u)
Rclr     clr_s    clr      1k
Vinit    init_s   0        0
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

* ----------------------------------------------------------------------------
* Slope of integ between mid-gap 2 and mid-gap 10, for each start
* ----------------------------------------------------------------------------
.control
foreach start 0.80 0.90 1.00
  alterparam vstart=$start
  reset
  tran 5n 100u
  meas tran va find v(xdut.xcore.integ) at=19.5u
  meas tran vb find v(xdut.xcore.integ) at=99.5u
  let dark_pa = abs(400e-15*(va - vb)/80e-6)*1e12
  print dark_pa
end
.endc

.end

balpfm calcharge: charge removed from integ through the calibration replica
* ============================================================================
* calcharge.sp: calibration path over eight sub-integrations
* ============================================================================
*
* Every charge that leaves integ is replaced through the reset switch, so
* the charge drawn from vrst plus the change of the residue is the charge
* that the path removed. The photodiode carries 100 nA to its dump, and the
* replica carries the mirror's 100 nA. The function bench gives the same
* figure for the photodiode path.

.include ../spice/balpfm_core.sp
.include ../spice/balpfm.sp

.param iph = 100n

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

Ipd      pd       0        {iph}
Cpd      pd       0        2p
.ic v(pd)=0.3 v(xdut.pc)=0.3

* ----------------------------------------------------------------------------
* Sequencer, as in the function bench
* ----------------------------------------------------------------------------
Vgap     gap_s    0        pulse(0 {vdd} 9u    1n 1n 999n 10u)
Rgap     gap_s    gap      1k
Vblank   blank_s  0        pulse(0 {vdd} 9.2u  1n 1n 799n 10u)
Rblank   blank_s  blank    1k
Vclr     clr_s    0        pulse(0 {vdd} 9.6u  1n 1n 99n  10u)
Rclr     clr_s    clr      1k
Vinit    init_s   0        pwl(0 {vdd} 500n {vdd} 501n 0)
Rinit    init_s   init     1k
Vcal     cal_s    0        {vdd}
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
* Charge removed between mid-gap 2 and mid-gap 10, against 100 nA x 80 us
* ----------------------------------------------------------------------------
* The truncation error is held tight, down to the charge of a flip-flop's
* inner node. With the defaults (trtol 7, chgtol 1e-14) an edge that the
* circuit makes itself can fall inside one step, and the one-shot's latch
* settles in the wrong state. Counts are not read here, so 5 ns steps serve.
.option trtol=1 chgtol=1e-17
.tran 5n 100u

.meas tran qreset  integ i(Vrst) from=19.5u to=99.5u
.meas tran va      find v(xdut.xcore.integ) at=19.5u
.meas tran vb      find v(xdut.xcore.integ) at=99.5u
.meas tran cal_error_pct param='((-qreset + 400e-15*(va - vb))/(100n*80u) - 1)*100'

.end

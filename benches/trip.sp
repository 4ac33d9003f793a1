balpfm trip: threshold crossing to hold switch opening on a 0.5 mV/ns ramp
* ============================================================================
* trip.sp: crossing delay of comparator, one-shot and hold driver
* ============================================================================
*
* The core's leaves are wired here as in balpfm_core, so that the
* comparator has a supply of its own and its current can be printed.

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vcmp     vdd      vdd_cmp  0
Vrst     vrst_s   0        1.05
Rrst     vrst_s   vrst     2k
Vth      vth_s    0        0.75
Rth      vth_s    vth      10k
Vbdi     vbdi_s   0        0.80
Rbdi     vbdi_s   vbdi     10k
Iref     iref     0        1u
Rref     iref     0        1G

* ----------------------------------------------------------------------------
* Ramp on integ, 0.5 mV/ns, from 0.80 V at 1 us
* ----------------------------------------------------------------------------
Vramp    ramp     0        pwl(0 0.80 1u 0.80 1.2u 0.70)
Rramp    ramp     integ    1k

Ipd      pd       0        100n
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

* ----------------------------------------------------------------------------
* Leaves as in the channel, with the wiring between them from the core's and
* the channel's extraction
* ----------------------------------------------------------------------------
xdi      pd pc integ vbdi hold cal vdd 0                            balpfm_di
xcap     integ vrst rst_b trim trim trim trim trim4 vdd 0           balpfm_capbank
xcmp     vth integ trip vdd_cmp 0                                   balpfm_comparator
xos      trip gap blank init vbp hold rst_b cnt vdd 0               balpfm_oneshot
xcal     iref pc vbp vdd 0                                          balpfm_calsrc
xcount   cnt clr count0 count1 count2 count3 count4 vdd 0           balpfm_counter
Vclr     clr      0        0
cwinteg  integ    0        3.7f
cwhold   hold     0        4.8f
cwrst    rst_b    0        5.6f
cwtrip   trip     0        2.5f
cwpc     pc       0        3.9f
cwvbp    vbp      0        19.6f
cwcnt    cnt      0        3.3f

* The truncation error is held tight, as in the channel benches, so the
* edge of hold is resolved where the one-shot makes it.
.option trtol=1 chgtol=1e-17
.tran 1n 1.3u

* ----------------------------------------------------------------------------
* Delay to the hold switch gate, and comparator current at rest
* ----------------------------------------------------------------------------
.meas tran tcross  when v(integ)=0.75 fall=1 from=0.9u
.meas tran topen   when v(xdi.hs)='vdd/2' fall=1 from=0.9u
.meas tran delay_ns param='(topen - tcross)*1e9'
.meas tran icmp    avg i(Vcmp) from=0.8u to=0.95u
.meas tran comparator_ua param='icmp*1e6'

.end

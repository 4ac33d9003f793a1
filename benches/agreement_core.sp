balpfm agreement: core converting with gaps at one current
* ============================================================================
* agreement_core.sp: reset times of the extracted core for the model check
* ============================================================================
*
* Run by benches/agreement.py, which puts the corner's header and cell
* netlist in front and sets iph. The gaps, blank, clear and init follow
* function.sp, so the model sees the same sequence.

.include ../spice/balpfm_core.sp

.param iph  = 20n
.param vpd0 = 0.3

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
.ic v(pd)={vpd0}

* The photodiode starts where the injection NMOS carries iph, as the
* model's does; a copy of the injection path gives that level
Vlow2    low2     0        0
Vinteg2  integ2   0        0.90
xdi2     pd2 pc2 integ2 vbdi low2 low2 vdd 0                        balpfm_di
Ipd2     pd2      0        {iph}
Vpc2     pc2      0        0.35

* ----------------------------------------------------------------------------
* Sequencer: 9 us integration, 1 us gap; the counter is not needed here
* ----------------------------------------------------------------------------
Vgap     gap_s    0        pulse(0 {vdd} 9u    1n 1n 999n 10u)
Rgap     gap_s    gap      1k
Vblank   blank_s  0        pulse(0 {vdd} 9.2u  1n 1n 799n 10u)
Rblank   blank_s  blank    1k
Vinit    init_s   0        pwl(0 {vdd} 500n {vdd} 501n 0)
Rinit    init_s   init     1k
Vcal     cal      0        0
Vhigh    high     0        {vdd}
Vlow     low      0        0

* code 16
xcore    pd pc vbp vrst vth vbdi gap blank cal init
+        low low low low high cnt vdd 0                             balpfm_core
xcal     iref pc vbp vdd 0                                          balpfm_calsrc
Ccnt     cnt      0        5f

* as in countcharge.sp: the one-shot's latch needs the tight truncation
* error, and no counter is read, so 5 ns steps serve
* KLU solves the matrix, which takes less CPU
.option trtol=1 chgtol=1e-17 klu

.control
set num_threads=1
op
let vstart = v(pd2)
alterparam vpd0 = $&vstart
reset
save v(xcore.rst_b)
tran 5n 100u
wrdata resets.txt v(xcore.rst_b)
.endc

.end

balpfm countcharge: charge a count at trim codes 0, 16 and 31
* ============================================================================
* countcharge.sp: charge a count and the spare trim range
* ============================================================================
*
* The channel converts 100 nA with no gaps. Once the resets are periodic,
* each period draws exactly one count's charge, parasitics and crossing
* loss included.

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

Ipd      pd       0        {iph}
Cpd      pd       0        2p
.ic v(pd)=0.3

* ----------------------------------------------------------------------------
* No gaps; init for the first 500 ns
* ----------------------------------------------------------------------------
Vgap     gap_s    0        0
Rgap     gap_s    gap      1k
Vblank   blank_s  0        0
Rblank   blank_s  blank    1k
Vclr     clr_s    0        0
Rclr     clr_s    clr      1k
Vinit    init_s   0        pwl(0 {vdd} 500n {vdd} 501n 0)
Rinit    init_s   init     1k
Vcal     cal_s    0        0
Rcal     cal_s    cal      1k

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

xdut     pd vrst vth vbdi iref gap blank clr cal init
+        trim0 trim1 trim2 trim3 trim4 count0 count1 count2 count3 count4 vdd 0 balpfm
Cload0   count0   0        5f
Cload1   count1   0        5f
Cload2   count2   0        5f
Cload3   count3   0        5f
Cload4   count4   0        5f

* The truncation error is held tight, down to the charge of a flip-flop's
* inner node. With the defaults (trtol 7, chgtol 1e-14) an edge that the
* circuit makes itself can fall inside one step, and the one-shot's latch
* settles in the wrong state. Counts are not read here, so 5 ns steps serve.
* KLU solves the matrix, which takes less CPU
.option trtol=1 chgtol=1e-17 klu

* ----------------------------------------------------------------------------
* Period of five resets after the start has settled, at each code
* ----------------------------------------------------------------------------
.control
alterparam code=0
reset
tran 5n 15u
unlet tfirst tlast
meas tran tfirst when v(xdut.xcore.rst_b)=0.9 fall=1 from=4u
meas tran tlast  when v(xdut.xcore.rst_b)=0.9 fall=6 from=4u
let charge = 100e-9*(tlast - tfirst)/5*1e15
set code0 = $&charge

alterparam code=16
reset
tran 5n 15u
unlet tfirst tlast
meas tran tfirst when v(xdut.xcore.rst_b)=0.9 fall=1 from=4u
meas tran tlast  when v(xdut.xcore.rst_b)=0.9 fall=6 from=4u
let charge = 100e-9*(tlast - tfirst)/5*1e15
set code16 = $&charge

alterparam code=31
reset
tran 5n 15u
unlet tfirst tlast
meas tran tfirst when v(xdut.xcore.rst_b)=0.9 fall=1 from=4u
meas tran tlast  when v(xdut.xcore.rst_b)=0.9 fall=6 from=4u
let charge = 100e-9*(tlast - tfirst)/5*1e15
set code31 = $&charge

* Each analysis is a plot of its own, so the results are carried as
* variables. tfirst and tlast are cleared before each code, since a failed
* meas would keep the previous code's value.
let code0_fc  = $code0
let code16_fc = $code16
let code31_fc = $code31

* Spare range at each end, after 3-sigma allowances for the comparator's
* offset on the 0.3 V step and for the calibration mirror's ratio. Benches
* share no results, so the two sigmas are typed in from the rows
* comparator_offset and mirror_ratio of the last whole run, kept in
* runs/signoff_table.md.
let offset_sigma_mv  = 1.74
let mirror_sigma_pct = 0.442
let allowance_pct  = 3*offset_sigma_mv/300*100 + 3*mirror_sigma_pct
let spare_low_pct  = (120/code0_fc - 1)*100 - allowance_pct
let spare_high_pct = (code31_fc/120 - 1)*100 - allowance_pct
let trim_spare_pct = (spare_low_pct + spare_high_pct - abs(spare_low_pct - spare_high_pct))/2
print code0_fc code16_fc code31_fc allowance_pct spare_low_pct spare_high_pct trim_spare_pct
.endc

.end

balpfm supply: count charge at code 16 against the supply
* ============================================================================
* supply.sp: count charge at 1.62, 1.8 and 1.98 V
* ============================================================================
*
* Each supply is set here, whatever the corner's own, so the bench is run
* at tt alone. The references stay where the bench holds them.

.include ../spice/balpfm_core.sp
.include ../spice/balpfm.sp

.param iph  = 100n
.param code = 16
.param vsup = 1.8

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
Vdd      vdd      0        {vsup}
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
Vinit    init_s   0        pwl(0 {vsup} 500n {vsup} 501n 0)
Rinit    init_s   init     1k
Vcal     cal_s    0        0
Rcal     cal_s    cal      1k

Vtrim0   trim0_s  0        {vsup*(floor(code/1)  - 2*floor(code/2))}
Vtrim1   trim1_s  0        {vsup*(floor(code/2)  - 2*floor(code/4))}
Vtrim2   trim2_s  0        {vsup*(floor(code/4)  - 2*floor(code/8))}
Vtrim3   trim3_s  0        {vsup*(floor(code/8)  - 2*floor(code/16))}
Vtrim4   trim4_s  0        {vsup*(floor(code/16) - 2*floor(code/32))}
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

* truncation error held as in the count-charge bench
* KLU solves the matrix, which takes less CPU
.option trtol=1 chgtol=1e-17 klu

* ----------------------------------------------------------------------------
* Period of five resets after the start has settled, at each supply
* ----------------------------------------------------------------------------
* A failed meas keeps its old value, so both times are set to -1 before each
* run, and a run that leaves either there stops the bench with no figure.
.control
let charges = vector(3)
let supplies = vector(3)
let supplies[0] = 1.62
let supplies[1] = 1.8
let supplies[2] = 1.98
let k = 0
while k < 3
  let vnow = supplies[k]
  alterparam vsup = $&vnow
  reset
  tran 5n 15u
  let tfirst = -1
  let tlast = -1
  let level = vnow/2
  meas tran tfirst when v(xdut.xcore.rst_b)=$&level fall=1 from=4u
  meas tran tlast  when v(xdut.xcore.rst_b)=$&level fall=6 from=4u
  if tfirst < 0
    echo "supply: first reset not found at $&vnow V"
    quit 1
  end
  if tlast le tfirst
    echo "supply: sixth reset not found at $&vnow V"
    quit 1
  end
  let charges[k] = 100e-9*(tlast - tfirst)/5*1e15
  let k = k + 1
end

let charge_low_fc  = charges[0]
let charge_mid_fc  = charges[1]
let charge_high_fc = charges[2]
let shift_low_pct  = (charge_low_fc/charge_mid_fc - 1)*100
let shift_high_pct = (charge_high_fc/charge_mid_fc - 1)*100
if abs(shift_low_pct) ge abs(shift_high_pct)
  let charge_shift_pct = shift_low_pct
else
  let charge_shift_pct = shift_high_pct
end
print charge_low_fc charge_mid_fc charge_high_fc shift_low_pct shift_high_pct charge_shift_pct
.endc

.end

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
* inner node, and steps are held to 2 ns. With the defaults (trtol 7, chgtol
* 1e-14), or with 5 ns steps at ss_cold, a clock edge that the circuit makes
* itself can fall inside one step, and the counter's latches settle in the
* wrong state; 2 ns steps read every count at the three corners, as 1 ns
* steps did. KLU solves the matrix, for about a fifth less CPU.
.option trtol=1 chgtol=1e-17 klu

* ----------------------------------------------------------------------------
* Counts read in each gap, 500 ns in; sub-integrations 1 and 2 settle
* ----------------------------------------------------------------------------
.control
tran 2n 100u
let vsup  = v(vdd)[0]
let iph_a = @ipd[dc]
let counts = 0
* A failed meas keeps its old value, so read is cleared before each one
* and a failure stops the run instead of repeating a count.
foreach k 3 4 5 6 7 8 9 10
  let tread = ($k - 1)*10e-6 + 9.5e-6
  unlet read
  meas tran read find v(reading) at=$&tread
  let counts = counts + floor(read/vsup + 0.5)
end

* reset pulses over the same eight sub-integrations, counted edge by edge,
* since a pulse released at the end of a gap is shorter than the rest. The
* mean times the length can land a rounding error off the integer, so it is
* rounded.
let high    = v(resetting) gt 0.5
let npts    = length(high)
let rising  = (high[1,npts-1] - high[0,npts-2]) gt 0.5
let later   = time[1,npts-1]
let inside  = (later gt 19.5e-6)*(later lt 99.5e-6)
let resets  = floor(mean(rising*inside)*(npts - 1) + 0.5)
let lost_counts = resets - counts

* residue at mid-gap before and after the eight measured sub-integrations
meas tran va find v(xdut.xcore.integ) at=19.5u
meas tran vb find v(xdut.xcore.integ) at=99.5u
let reading_na = (counts*120e-15 + 400e-15*(va - vb))/80e-6*1e9
let count_error_pct = 100*(reading_na*1e-9/iph_a - 1)

* charge the photodiode path removed, as in the calcharge bench
meas tran qreset integ i(Vrst) from=19.5u to=99.5u
let photo_error_pct = ((-qreset + 400e-15*(va - vb))/(iph_a*80e-6) - 1)*100

* supply power over the measured window, references excluded
meas tran isupply avg i(Vdd) from=19.5u to=99.5u
let power_uw = -isupply*vsup*1e6

print counts resets lost_counts va vb reading_na count_error_pct photo_error_pct power_uw
.endc

.end

balpfm calibrate: start-up trim search on transistors, logic co-simulated
* ============================================================================
* calibrate.sp: power-up calibration at 100 nA with the logic in d_cosim
* ============================================================================

.include ../spice/balpfm_core.sp
.include ../spice/balpfm.sp

.param iph  = 100n
.param step = 50n

* init, the settling stage and six stages of 65 sub-integrations end at
* 4.5594 ms
.param stop = 4.562m
.csparam step = {step}
.csparam stop = {stop}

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
* Photodiode, ignored while cal is high
* ----------------------------------------------------------------------------
Ipd      pd       0        {iph}
Cpd      pd       0        2p
.ic v(pd)=0.3

* ----------------------------------------------------------------------------
* Logic: clock, reset and trim search inside the co-simulation
* ----------------------------------------------------------------------------
alogic   [count4_d count3_d count2_d count1_d count0_d]
+        [cal_fail_d cal_done_d trim4_d trim3_d trim2_d trim1_d trim0_d
+         init_d cal_d clr_d blank_d gap_d] logic
* d_cosim shortens a step that ran past a change of the logic's outputs,
* and a shortened step that fails reaches back before the time Icarus has
* already run to, which Icarus cannot undo. Outputs therefore leave the
* logic a maximum step plus 10 ns late, so no step is ever shortened. The
* logic then reads count 440 ns into the gap that the channel sees.
.model logic d_cosim simulation="ivlng" delay={step + 10n}
+ sim_args=["$ROOT/build/calibrate/calibrate_top.vvp"]

* counter outputs as the logic's inputs see them
asense   [count4 count3 count2 count1 count0]
+        [count4_d count3_d count2_d count1_d count0_d] sense
.model sense adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}

* XSPICE bridges default to 1 ns edges, so the drivers get the edges of a
* real output and the channel's inputs their source resistance
adrive   [gap_d blank_d clr_d cal_d init_d trim0_d trim1_d trim2_d trim3_d trim4_d]
+        [gap_s blank_s clr_s cal_s init_s trim0_s trim1_s trim2_s trim3_s trim4_s] driver
.model driver dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=3n t_fall=3n
Rgap     gap_s    gap      1k
Rblank   blank_s  blank    1k
Rclr     clr_s    clr      1k
Rcal     cal_s    cal      1k
Rinit    init_s   init     1k
Rtrim0   trim0_s  trim0    1k
Rtrim1   trim1_s  trim1    1k
Rtrim2   trim2_s  trim2    1k
Rtrim3   trim3_s  trim3    1k
Rtrim4   trim4_s  trim4    1k

* flags for the figures
aflags   [cal_done_d cal_fail_d] [done_level fail_level] driver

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

* Tolerances of the function bench, and the maximum step that the calstep
* bench holds at 20, 100 and 200 nA without losing or adding a count
.option trtol=1 chgtol=1e-17 klu

* ----------------------------------------------------------------------------
* Calibration, then the code, the flag and the counts of the cal frames
* ----------------------------------------------------------------------------
.control
save reading resetting gap cal trim0 trim1 trim2 trim3 trim4 done_level fail_level vdd
tran 1n $&stop 0 $&step
rusage all
let vsup = v(vdd)[0]
let half = vsup/2
let tend = time[length(time) - 1]

* The run must reach the end of the check frame: cal_done high at the end.
unlet done_end
meas tran done_end find v(done_level) at=$&tend
let cal_done_flag = floor(done_end/vsup + 0.5)
unlet fail_end
meas tran fail_end find v(fail_level) at=$&tend
let cal_fail = floor(fail_end/vsup + 0.5)
let final_code = 0
foreach bit 0 1 2 3 4
  unlet level
  meas tran level find v(trim$bit) at=$&tend
  let final_code = final_code + floor(level/vsup + 0.5)*2^$bit
end

* cal's edges, and the first and last gap whose sub-integration ran with cal
unlet cal_rise
meas tran cal_rise when v(cal)=$&half rise=1
unlet cal_fall
meas tran cal_fall when v(cal)=$&half fall=1
let after_rise = cal_rise + 1.1e-6
let after_fall = cal_fall - 1.1e-6
unlet first_gap
meas tran first_gap when v(gap)=$&half rise=1 td=$&after_rise
unlet last_gap
meas tran last_gap when v(gap)=$&half rise=1 td=$&after_fall
let cal_reads = floor((last_gap - first_gap)/10e-6 + 0.5) + 1

* counts read 500 ns into each of those gaps
let cal_counts_read = 0
let position = 0
while position lt cal_reads
  let tread = first_gap + position*10e-6 + 500e-9
  unlet read
  meas tran read find v(reading) at=$&tread
  let cal_counts_read = cal_counts_read + floor(read/vsup + 0.5)
  let position = position + 1
end

* reset pulses from the clear before the first read to the last read,
* rounded since the mean times the length comes back 1e-14 off
let high   = v(resetting) gt 0.5
let npts   = length(high)
let rising = (high[1,npts-1] - high[0,npts-2]) gt 0.5
let later  = time[1,npts-1]
let window_start = first_gap - 10e-6 + 550e-9
let window_end   = last_gap + 550e-9
let inside = (later gt window_start)*(later lt window_end)
let cal_resets  = floor(mean(rising*inside)*(npts - 1) + 0.5)
let lost_counts = cal_resets - cal_counts_read

let cal_end_us = cal_fall*1e6
let max_step_ns = step*1e9
print final_code cal_fail cal_done_flag cal_end_us cal_reads cal_counts_read cal_resets lost_counts max_step_ns
.endc

.end

balpfm_oneshot development bench
* ============================================================================
* dev_oneshot.sp: one-shot timing, retrigger, blanking and supply current
* ============================================================================

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------
* Run from the project root. The lines below give tt. For ss_cold use section
* ss with both passives-high includes, supply 1.62 and 0 C. For ff_hot use
* section ff with cap_low and res_low, supply 1.98 and 70 C.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
*.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
*.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.param supply = 1.8
.temp 27

.param kbias  = 1
.param rdrive = 1k
.param edge   = 0.5n
.csparam th   = {supply/2}
.csparam low  = {supply/10}
.option noinit

.include build/xschem/balpfm_oneshot.spice

* ----------------------------------------------------------------------------
* Supply and bias stand-in
* ----------------------------------------------------------------------------
vsupply vdd       0         pwl(0 0 50n {supply})
vblock  vdd       vdd_dut   0
vground vss       0         0

* Diode of the calibration source, 100 nA ramped in with the supply
xbias   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
ibias   vbp       0         pwl(0 0 50n {100n*kbias})

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* trip: single at 400 ns, 1 ns runt at 600 ns, held 800 to 1000 ns, one at
* 1200 ns overlapping the rise of blank, one during blank (1300 to 1410 ns),
* then a 0.83 MHz train from 2400 ns
vtrip   trip_in   0  pwl(0 0
+ 400n  0  {400n+edge}  {supply}  410n  {supply}  {410n+edge}  0
+ 600n  0  {600n+edge}  {supply}  601n  {supply}  {601n+edge}  0
+ 800n  0  {800n+edge}  {supply}  1000n {supply}  {1000n+edge} 0
+ 1200n 0  {1200n+edge} {supply}  1205n {supply}  {1205n+edge} 0
+ 1300n 0  {1300n+edge} {supply}  1410n {supply}  {1410n+edge} 0
+ 2400n 0  {2400n+edge} {supply}  2410n {supply}  {2410n+edge} 0
+ 3600n 0  {3600n+edge} {supply}  3610n {supply}  {3610n+edge} 0
+ 4800n 0  {4800n+edge} {supply}  4810n {supply}  {4810n+edge} 0)
vblank  blank_in  0  pwl(0 0 1210n 0 {1210n+edge} {supply} 1400n {supply} {1400n+edge} 0)
vgap    gap_in    0  pwl(0 0 1600n 0 {1600n+edge} {supply} 1700n {supply} {1700n+edge} 0)

* init high through power-up until 300 ns, then alone from 1900 to 2000 ns
vinit   init_in   0  pwl(0 0 50n {supply} 300n {supply} {300n+edge} 0
+ 1900n 0 {1900n+edge} {supply} 2000n {supply} {2000n+edge} 0)

rtrip   trip_in   trip      {rdrive}
rblank  blank_in  blank     {rdrive}
rgap    gap_in    gap       {rdrive}
rinit   init_in   init      {rdrive}

* ----------------------------------------------------------------------------
* Device and loads
* ----------------------------------------------------------------------------
xdut    trip gap blank init vbp hold rst_b cnt vdd_dut vss balpfm_oneshot
chold   hold      0         10f
crst    rst_b     0         15f
ccnt    cnt       0         15f

.control
set num_threads=1
save v(trip) v(blank) v(gap) v(init) v(hold) v(rst_b) v(cnt) i(vblock)
tran 20p 5950n

* Edge counts in a window, from the saved waveforms
let n      = length(time)
let t1     = time[1,n-1]
let cnt_hi = v(cnt) gt th
let cnt_up = (cnt_hi[1,n-1] - cnt_hi[0,n-2]) gt 0.5
let cnt_lo = v(cnt) gt low
let cnt_fs = (cnt_lo[1,n-1] - cnt_lo[0,n-2]) gt 0.5
let rst_hi = v(rst_b) gt th
let rst_up = (rst_hi[1,n-1] - rst_hi[0,n-2]) gt 0.5
let rst_dn = (rst_hi[0,n-2] - rst_hi[1,n-1]) gt 0.5
let hld_hi = v(hold) gt th
let hld_dn = (hld_hi[0,n-2] - hld_hi[1,n-1]) gt 0.5

* Power-up with init high, then init falls
meas tran pu_hold  find v(hold)  at=290n
meas tran pu_rst_b find v(rst_b) at=290n
meas tran pu_cnt   max  v(cnt)   from=0 to=395n
meas tran ia_rst   when v(rst_b)=$&th rise=1 from=300n
meas tran ia_hold  when v(hold)=$&th  fall=1 from=300n
let pu_trail = ia_hold - ia_rst

* Single trigger
meas tran s_trip   when v(trip)=$&th  rise=1 from=395n
meas tran s_hold   when v(hold)=$&th  rise=1 from=395n
meas tran s_rstf   when v(rst_b)=$&th fall=1 from=395n
meas tran s_rstr   when v(rst_b)=$&th rise=1 from=395n
meas tran s_holdf  when v(hold)=$&th  fall=1 from=395n
meas tran s_cntr   when v(cnt)=$&th   rise=1 from=395n
meas tran s_cntf   when v(cnt)=$&th   fall=1 from=395n
let s_delay = s_hold - s_trip
let s_lead  = s_rstf - s_hold
let s_trail = s_holdf - s_rstr
let s_reset = s_rstr - s_rstf
let s_pulse = s_cntf - s_cntr
let s_count = mean(cnt_up and (t1 gt 395n) and (t1 lt 595n)) * length(t1)

* Runt of 1 ns
meas tran r_cntr   when v(cnt)=$&th   rise=1 from=595n
meas tran r_cntf   when v(cnt)=$&th   fall=1 from=595n
let r_pulse = r_cntf - r_cntr
let r_count = mean(cnt_up and (t1 gt 595n) and (t1 lt 795n)) * length(t1)

* trip held for 200 ns
meas tran h_cntf1  when v(cnt)=$&th   fall=1 from=795n
meas tran h_cntr2  when v(cnt)=$&th   rise=2 from=795n
meas tran h_cntf2  when v(cnt)=$&th   fall=2 from=795n
let h_pulse2 = h_cntf2 - h_cntr2
let h_gap    = h_cntr2 - h_cntf1
let h_count  = mean(cnt_up and (t1 gt 795n) and (t1 lt 1195n)) * length(t1)
let h_full   = mean(cnt_fs and (t1 gt 795n) and (t1 lt 1195n)) * length(t1)
let h_rst_up = mean(rst_up and (t1 gt 795n) and (t1 lt 1195n)) * length(t1)
let h_hld_dn = mean(hld_dn and (t1 gt 795n) and (t1 lt 1195n)) * length(t1)

* Pulse running when blank rises, then a trip held off by blank
meas tran b_cntr   when v(cnt)=$&th   rise=1 from=1195n
meas tran b_cntf   when v(cnt)=$&th   fall=1 from=1195n
meas tran b_blankf when v(blank)=$&th fall=1 from=1395n
meas tran b_cntr2  when v(cnt)=$&th   rise=1 from=1395n
let b_pulse   = b_cntf - b_cntr
let b_release = b_cntr2 - b_blankf
let b_held    = mean(cnt_up and (t1 gt 1250n) and (t1 lt 1395n)) * length(t1)
let b_count   = mean(cnt_up and (t1 gt 1395n) and (t1 lt 1595n)) * length(t1)

* gap alone
meas tran g_gap    when v(gap)=$&th   rise=1 from=1595n
meas tran g_hold   when v(hold)=$&th  rise=1 from=1595n
let g_delay = g_hold - g_gap
let g_count = mean(cnt_up and (t1 gt 1595n) and (t1 lt 1895n)) * length(t1)
let g_reset = mean(rst_dn and (t1 gt 1595n) and (t1 lt 1895n)) * length(t1)

* init alone
meas tran i_hold   when v(hold)=$&th  rise=1 from=1895n
meas tran i_rstf   when v(rst_b)=$&th fall=1 from=1895n
meas tran i_rstr   when v(rst_b)=$&th rise=1 from=1895n
meas tran i_holdf  when v(hold)=$&th  fall=1 from=1895n
let i_lead  = i_rstf - i_hold
let i_trail = i_holdf - i_rstr
let i_count = mean(cnt_up and (t1 gt 1895n) and (t1 lt 2095n)) * length(t1)

* Supply current, idle and at 0.83 MHz (three pulses in 3.6 us)
meas tran i_idle   avg i(vblock) from=2100n to=2350n
meas tran i_train  avg i(vblock) from=2350n to=5950n
let t_count = mean(cnt_up and (t1 gt 2350n) and (t1 lt 5950n)) * length(t1)

echo "figure          value"
print pu_hold pu_rst_b pu_cnt pu_trail
print s_delay s_lead s_trail s_reset s_pulse s_count
print r_pulse r_count
print h_pulse2 h_gap h_count h_full h_rst_up h_hld_dn
print b_pulse b_release b_held b_count
print g_delay g_count g_reset
print i_lead i_trail i_count
print i_idle i_train t_count

* Pulse width at 70 % and 140 % of the bias current
foreach k 0.7 1.4
  alterparam kbias = $k
  reset
  save v(hold) v(rst_b) v(cnt)
  tran 20p 600n
  meas tran k_rstf when v(rst_b)=$&th fall=1 from=395n
  meas tran k_rstr when v(rst_b)=$&th rise=1 from=395n
  meas tran k_cntr when v(cnt)=$&th   rise=1 from=395n
  meas tran k_cntf when v(cnt)=$&th   fall=1 from=395n
  let k_reset = k_rstr - k_rstf
  let k_pulse = k_cntf - k_cntr
  echo "bias $k"
  print k_reset k_pulse
  destroy all
end
.endc

.end

balpfm comparator noise at the switching point
* ============================================================================
* dev_noise.sp: comparator noise and the share of its resistor
* ============================================================================

* Run from the project root after the netlists are built. The comparator
* is held at its switching point with both inputs at vth, and the noise of
* the first stage's output (out against vb) is referred to inn.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include build/xschem/balpfm_comparator.spice

Vdd      vdd      0        1.8
Vth      vth      0        0.75
Vin      inn      0        dc 0.75 ac 1
xcmp     vth inn trip vdd 0                                         balpfm_comparator
Ctrip    trip     0        5f

.control
set num_threads=1
op
let vb_v  = v(xcmp.vb)
let out_v = v(xcmp.out)
print vb_v out_v

* one summary point carries every generator's integrated output noise
noise v(xcmp.out,xcmp.vb) vin dec 10 1k 1G 1
setplot noise2
let input_uv  = inoise_total*1e6
let output_uv = onoise_total*1e6
let rbar = 0
let rbar = rbar + onoise_total_r.xcmp.xr1.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr2.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr3.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr4.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr5.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr6.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr7.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr8.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr9.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr10.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr11.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr12.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr13.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr14.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr15.x0.rbody^2
let rbar = rbar + onoise_total_r.xcmp.xr16.x0.rbody^2
let resistor_uv = sqrt(rbar)*1e6
let resistor_share_pct = 100*rbar/onoise_total^2
print input_uv output_uv resistor_uv resistor_share_pct
.endc

.end

balpfm_calsrc development testbench: mismatch of one device group
* ============================================================================
* dev_mirror_split.sp: ratio error with mismatch on one device group
* ============================================================================

* Run from build/dev after the netlists are built. seed.spice holds
* .option seed=N and group.spice zeroes the matching constants of the
* device types left out, for example
*   .param sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 0
* The kit draws mismatch on the threshold alone, one draw per instance.
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include group.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include seed.spice
.temp 27
.include ../xschem/balpfm_calsrc.spice

* ----------------------------------------------------------------------------
* Block with the park node at its working level
* ----------------------------------------------------------------------------

vdd        vdd        0  1.8
iref       iref       0  1u
rref       iref       0  1g
vpc        pc         0  0.35
xdut       iref pc vbp vdd 0  balpfm_calsrc
cvbp       vbp        0  15f

.control
set num_threads=1
op
let split_error_pct = 100 * (-i(vpc) / 100n - 1)
print split_error_pct
.endc

.end

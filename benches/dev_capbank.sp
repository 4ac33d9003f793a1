balpfm_capbank testbench: capacitance of each trim bit
* ============================================================================
* dev_capbank.sp: extracted bank, capacitance on integ at each single bit
* ============================================================================
* Run from the project root after make wireloads, which writes the
* extracted bank. For ss_cold or ff_hot take the ss or ff section and set
* vdd and the temperature by hand.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/balpfm_capbank.spice

.param vdd  = 1.8
.param code = 0
.temp 27

Vdd      vdd      0        {vdd}
Vvrst    vrst     0        1.05
Vrstb    rst_b    0        {vdd}
Vtrim0   trim0    0        {vdd*(floor(code/1)  - 2*floor(code/2))}
Vtrim1   trim1    0        {vdd*(floor(code/2)  - 2*floor(code/4))}
Vtrim2   trim2    0        {vdd*(floor(code/4)  - 2*floor(code/8))}
Vtrim3   trim3    0        {vdd*(floor(code/8)  - 2*floor(code/16))}
Vtrim4   trim4    0        {vdd*(floor(code/16) - 2*floor(code/32))}
xcap     integ vrst rst_b trim0 trim1 trim2 trim3 trim4 vdd 0       balpfm_capbank

* integ held at mid-swing through 1 GOhm
Vmid     mid      0        0.90
Rmid     mid      integ    1G
Iac      0        integ    dc 0 ac 1

.control
set num_threads=1
foreach c 0 1 2 4 8 16
  alterparam code=$c
  reset
  ac lin 1 1meg 1meg
  let cap = 1/(2*pi*1e6*mag(v(integ)))*1e15
  set cap_$c = $&cap
  destroy all
end
let base_ff = $cap_0
let bit0_ff = $cap_1 - base_ff
let bit1_ff = $cap_2 - base_ff
let bit2_ff = $cap_4 - base_ff
let bit3_ff = $cap_8 - base_ff
let bit4_ff = $cap_16 - base_ff
let ratio1 = bit1_ff/bit0_ff
let ratio2 = bit2_ff/bit0_ff
let ratio3 = bit3_ff/bit0_ff
let ratio4 = bit4_ff/bit0_ff
print base_ff bit0_ff bit1_ff bit2_ff bit3_ff bit4_ff
print ratio1 ratio2 ratio3 ratio4
.endc
.end

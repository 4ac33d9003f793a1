# ============================================================================
# constraint.sdc: 10 MHz clock and port budgets of balpfm_logic
# ============================================================================

set period      100.0
set port_delay  20.0
set port_load   0.02

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  -clock clk -max $port_delay $inputs
set_input_delay  -clock clk -min 0.0         $inputs
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0.0         [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load $port_load [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

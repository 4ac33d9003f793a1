# ============================================================================
# sta.tcl: slack of the routed logic at one cell corner
# ============================================================================

read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design balpfm_logic
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1

check_setup -verbose > $::env(STA_REPORT)_check.rpt
report_parasitic_annotation -report_unannotated > $::env(STA_REPORT)_annotation.rpt
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(STA_REPORT)_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(STA_REPORT)_hold.rpt

# unconstrained endpoints would escape both slack figures
with_output_to_variable unconstrained_text { check_setup -verbose -unconstrained_endpoints }
set unconstrained 0
regexp {There (?:are|is) ([0-9]+) unconstrained endpoint} $unconstrained_text -> unconstrained
puts -nonewline $unconstrained_text

puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns, unconstrained endpoints %d" \
        $::env(STA_CORNER) [sta::worst_slack -max] [sta::worst_slack -min] $unconstrained]

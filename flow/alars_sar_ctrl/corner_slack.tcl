# ==============================================================================
# corner_slack.tcl    routed controller slack at one Liberty corner
# ==============================================================================
set results $::env(ALARS_FLOW_RESULTS)

read_liberty $::env(ALARS_CORNER_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(ALARS_FLOW_SDC)

# The SDC sets loads after the first read, so the parasitics are read again
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------------------
# Reports for the log
# ------------------------------------------------------------------------------
check_setup -verbose
report_clock_properties
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
puts "electrical_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

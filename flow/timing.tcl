# One Liberty corner per session, so that no latency mixes corners.
read_liberty $::env(TIMING_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Unclocked registers or unconstrained endpoints would leave paths out of the slack.
with_output_to_variable setup_problems { check_setup -verbose }
if {$setup_problems ne ""} {
  puts $setup_problems
  error "check_setup found problems"
}

report_clock_properties
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -to [get_pins clock_gate/GATE] -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

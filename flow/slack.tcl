read_db $env(FLOW_RESULTS)/6_final.odb
read_liberty $env(CORNER_LIBERTY)
read_sdc $env(FLOW_RESULTS)/6_final.sdc
read_spef $env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
check_setup -verbose
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded

# FIGURES
# worst_slack_cmd answers in seconds, so convert to the SDC's nanoseconds before printing.
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 3]"

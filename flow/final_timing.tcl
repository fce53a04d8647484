foreach name {LIB_FILE RESULTS_DIR REPORT CORNER_NAME} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}

# ROUTED BLOCK
# Only this corner's Liberty is loaded, so that clock latencies and data paths cannot mix corners.
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIB_FILE)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
set setup [worst_slack -max]
set hold [worst_slack -min]
set file [open $::env(REPORT) w]
puts $file "corner $::env(CORNER_NAME)"
puts $file "derate early 0.95 late 1.05"
puts $file [format "setup_slack_ns %.4f" $setup]
puts $file [format "hold_slack_ns %.4f" $hold]
close $file

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $::env(REPORT).max
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded > $::env(REPORT).min
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORT).electrical
check_setup -verbose > $::env(REPORT).setup

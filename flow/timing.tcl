read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# CONSTRAINTS
puts "liberty [file tail $::env(CORNER_LIBERTY)]"
if { [check_setup -verbose] } {
  puts "check_setup clean"
} else {
  puts "check_setup warnings"
}

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# ONE CORNER, ROUTED DESIGN
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb

# CONSTRAINTS AND PARASITICS
set clk_period $::env(CLOCK_PERIOD)
read_sdc [file join [file dirname [info script]] constraint.sdc]
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# REPORTS
check_setup -verbose
report_checks -path_delay max -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -digits 3 -fields {slew cap fanout}

# SLACK IN NS
puts "endpoints [llength [find_timing_paths -path_delay max -endpoint_path_count 1 -group_path_count 1000]]"
puts "setup_slack [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack [expr {[sta::worst_slack_cmd min] * 1e9}]"

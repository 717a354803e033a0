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
puts "library [file tail $::env(CORNER_LIB)]"
puts "period $clk_period"
puts "endpoints [llength [find_timing_paths -path_delay max -endpoint_path_count 1 -group_path_count 1000]]"
puts "setup_slack [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack [expr {[sta::worst_slack_cmd min] * 1e9}]"

# WORST PATHS
# One line for the worst path of each check, and one for the worst setup path
# from t, whose arrival the latches set. Depth counts the cells after the
# startpoint, buffers included.
proc path_line {label path_end} {
  set depth 0
  foreach point [lrange [get_property $path_end points] 1 end] {
    if {[get_property [get_property $point pin] direction] == "output"} {
      incr depth
    }
  }
  puts [format "path %s slack %.4f start %s end %s depth %d arrival %.4f required %.4f" $label \
    [expr {[$path_end slack] * 1e9}] [get_full_name [get_property $path_end startpoint]] \
    [get_full_name [get_property $path_end endpoint]] $depth \
    [expr {[$path_end data_arrival_time] * 1e9}] [expr {[$path_end data_required_time] * 1e9}]]
}

foreach group {clk_dig asynchronous} {
  foreach delay {max min} {
    foreach path_end [find_timing_paths -path_delay $delay -group_path_count 1 -path_group $group] {
      path_line [$path_end check_role] $path_end
    }
  }
}
foreach path_end [find_timing_paths -from [get_ports {t[*]}] -path_delay max -group_path_count 1] {
  path_line input $path_end
}

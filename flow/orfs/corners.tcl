# Timing at each corner, and SDF

# Report every endpoint's worst path at each corner, setup and hold apart
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set out [open $report w]
close $out
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "\n=========================================================================="
    puts $out "$corner $check"
    puts $out "--------------------------------------------------------------------------"
    close $out
    report_checks -path_delay $delay -scenes $corner -group_path_count 1000 \
      -endpoint_path_count 1 -format full_clock_expanded -digits 4 >> $report
  }
}
puts "corners.tcl: $report"

# Write the routed netlist's delays for gate-level simulation. The constraints disable the
# latch gate's dC arc for the hold check; enable it again, because it opens the latches.
unset_disable_timing -from B -to Y [get_cells u_lg]
foreach corner $::env(CORNERS) {
  write_sdf -scene $corner -divider . $::env(RESULTS_DIR)/6_final_$corner.sdf
}

# List the physical-only cells, which the final netlist leaves out
set physical [find_physical_only_masters]
set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if {$master in $physical} {
    dict incr counts $master
  }
}
set out [open $::env(REPORTS_DIR)/6_physical_only.txt w]
dict for {master count} $counts {
  puts $out "$master $count"
}
close $out
puts "corners.tcl: physical-only cells left out of the netlist: $counts"

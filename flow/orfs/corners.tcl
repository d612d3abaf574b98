# Timing at each corner, and SDF

# Write the routed netlist's delays for gate-level simulation, at the constraints' CLK edge.
# The constraints disable the latch gates' dC arcs for the hold check; enable them while the SDF
# is written, because they open the latches.
unset_disable_timing -from A -to Y [get_cells {u_lgr u_lgc u_lgd}]
foreach corner $::env(CORNERS) {
  write_sdf -scene $corner -divider . $::env(RESULTS_DIR)/6_final_$corner.sdf
}
set_disable_timing -from A -to Y [get_cells {u_lgr u_lgc u_lgd}]

# Report every endpoint's worst path at each CLK transition and corner, setup and hold apart
if {![info exists ::env(CLK_TRANSITIONS)] || [llength $::env(CLK_TRANSITIONS)] == 0} {
  error "corners.tcl: CLK_TRANSITIONS is not set"
}
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set out [open $report w]
close $out
foreach transition $::env(CLK_TRANSITIONS) {
  set_input_transition $transition [get_ports CLK]
  foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
      set out [open $report a]
      puts $out "\n=========================================================================="
      puts $out "$corner $check CLK $transition"
      puts $out "--------------------------------------------------------------------------"
      close $out
      report_checks -path_delay $delay -scenes $corner -group_path_count 1000 \
        -endpoint_path_count 1 -format full_clock_expanded -digits 4 >> $report
    }
  }
}
puts "corners.tcl: $report"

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

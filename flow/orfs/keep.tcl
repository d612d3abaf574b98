# Kept cells and the chain's nets

# Find the chain and the output drivers, every cell that the RTL instantiates by name except
# the input latches
set kept {}
foreach inst [get_cells *] {
  if {[regexp {^(g_[a-z]+\[[0-9]+\]\.)?u_[A-Za-z0-9_]+$} [get_full_name $inst]]
      && [get_property $inst ref_name] ne "sg13g2_dlhq_1"} {
    lappend kept $inst
  }
}
set names [lmap inst $kept {get_full_name $inst}]
foreach chain {u_dA u_dC u_dB u_dCl u_lgr u_lgc u_lgd u_actn u_act u_wlenb} {
  if {[lsearch -exact $names $chain] < 0} {
    error "keep.tcl: chain cell $chain is missing from the synthesised netlist"
  }
}

# Connect their supplies first, since global_connect skips cells marked do not touch
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Keep the cells and every net on their pins. The resizer stops with RSZ-3006 when it tries to
# buffer a net in front of a load marked do not touch, so their input nets are kept too; the
# decoder gates that drive them can still be resized.
set_dont_touch $kept
set nets [list [get_nets CLK]]
foreach inst $kept {
  foreach pin [get_pins -of_objects $inst] {
    set net [get_nets -quiet -of_objects $pin]
    if {$net ne ""} {
      lappend nets $net
    }
  }
}
set nets [lsort -unique $nets]
set_dont_touch $nets
puts "keep.tcl: [llength $kept] cells and [llength $nets] nets kept"

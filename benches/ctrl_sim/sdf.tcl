# Altsen controller delays for the logic bench

foreach v {LIB NETLIST SDF} {
    if {![info exists ::env($v)]} { error "sdf.tcl: environment variable $v is not set" }
}

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design altsen_ctrl

# inputs through kit buffers with 100 ps edges
set_input_transition 0.1 [all_inputs]

# estimated loads of the macro (pF)
# WL: 32 access gates of 0.20/0.13 and 8 fF of wire
set_load 0.025 [get_ports {WL[*]}]
set_load 0.035 [get_ports {CS[*]}]
set_load 0.300 [get_ports {CSB[*]}]
set_load 0.060 [get_ports PCHB]
set_load 0.120 [get_ports CLMPB]
set_load 0.130 [get_ports SE]
set_load 0.020 [get_ports LAT]
set_load 0.010 [get_ports {WD[*] WDB[*]}]

write_sdf -include_typ -divider . -digits 4 -no_timestamp -no_version $::env(SDF)

# Altsen controller delays for the logic bench

foreach v {LIB NETLIST SPEF SDC SDF} {
    if {![info exists ::env($v)]} { error "sdf.tcl: environment variable $v is not set" }
}

# Time the routed netlist as the flow does, on the typical Liberty
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design altsen_ctrl
read_spef $::env(SPEF)
read_sdc $::env(SDC)

write_sdf -include_typ -divider . -digits 4 -no_timestamp -no_version $::env(SDF)

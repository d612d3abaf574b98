# Yosys (Tcl mode, yosys -c): synthesise rtl/altsen_ctrl.sv onto sg13g2_stdcell.
# Environment: LIB (Liberty, the kit's typical 1.20 V 25 C), RTL (source), OUT (netlist to write).
# The kit cells that the RTL instantiates by name are read from the Liberty as blackboxes (-lib), so
# synthesis keeps them as they are; only the decoders are mapped by abc.

yosys -import

foreach v {LIB RTL OUT} {
    if {![info exists ::env($v)]} { error "synth.tcl: environment variable $v is not set" }
}
set lib $::env(LIB)
set rtl $::env(RTL)
set out $::env(OUT)

read_liberty -lib $lib
read_slang $rtl --top altsen_ctrl
hierarchy -check -top altsen_ctrl

synth -top altsen_ctrl -flatten
# No flip-flops are expected; dfflibmap maps any that a later edit adds, and check below fails on
# anything left unmapped.
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
# Constants become kit tie cells, one per constant net.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
# An output port driven by another net is written as an assign; a buffer makes it a cell pin.
insbuf -buf sg13g2_buf_1 A X
opt_clean
check -assert -noinit
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out

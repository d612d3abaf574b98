# Altsen controller in the stock flow

export DESIGN_NAME = altsen_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(ALTSEN_ROOT)/rtl/altsen_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ALTSEN_ROOT)/flow/orfs/constraint.sdc

# Timing at both ends of the kit's Liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Keep the chain and drivers as drawn in the RTL, and build no clock tree
export PRE_FLOORPLAN_TCL = $(ALTSEN_ROOT)/flow/orfs/keep.tcl
export PRE_CTS_TCL       = $(ALTSEN_ROOT)/flow/orfs/no_tree.tcl

# Every input goes to one latch and every output comes from a kept driver, so port buffers
# would only add delay.
export DONT_BUFFER_PORTS = 1

# Repair hold a little past zero, so that the extracted netlist still meets it
export HOLD_SLACK_MARGIN = 0.05

# The platform's tracks miss the cells' grid; these match it and route faster
export MAKE_TRACKS   = $(ALTSEN_ROOT)/flow/orfs/tracks.tcl
export FASTROUTE_TCL = $(ALTSEN_ROOT)/flow/orfs/fastroute.tcl

# Decap cells break the routing rules beside some cells, so fill with plain fillers only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Per-corner timing reports and SDF of the routed netlist
export POST_FINAL_REPORT_TCL = $(ALTSEN_ROOT)/flow/orfs/corners.tcl

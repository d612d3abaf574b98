# Altsen: build targets. Build output goes only under $(BUILD) (never committed).

KIT      = $(PDK_ROOT)/ihp-sg13g2
LIB_TYP  = $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SP = $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
BUILD   ?= build
PYTHON  ?= python3
YOSYS   ?= yosys

.DELETE_ON_ERROR:
.PHONY: ctrl clean pdk_root

# Controller: Yosys on the typical Liberty, then the gate netlist as one SPICE subcircuit on the
# kit's transistor-level cells.
ctrl: $(BUILD)/ctrl/altsen_ctrl.sp

pdk_root:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }

$(BUILD)/ctrl/altsen_ctrl.v: rtl/altsen_ctrl.sv flow/synth.tcl | pdk_root
	mkdir -p $(@D)
	TMPDIR=/tmp LIB=$(LIB_TYP) RTL=$< OUT=$@ $(YOSYS) -q -l $(@D)/yosys.log -c flow/synth.tcl

$(BUILD)/ctrl/altsen_ctrl.sp: $(BUILD)/ctrl/altsen_ctrl.v flow/ctrl_spice.py | pdk_root
	$(PYTHON) flow/ctrl_spice.py $< --cells $(CELLS_SP) -o $@

clean:
	rm -rf $(BUILD)

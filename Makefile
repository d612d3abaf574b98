# Altsen: build targets. Build output goes only under $(BUILD) (never committed).

KIT      = $(PDK_ROOT)/ihp-sg13g2
LIB_TYP  = $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SP = $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
BUILD   ?= build
PYTHON  ?= python3
YOSYS   ?= yosys
export FLOW_HOME ?= /opt/orfs/flow

.DELETE_ON_ERROR:
.PHONY: all ctrl decks layout layout-png rules typical test check clean pdk_root deps tools access-mismatch \
        access-schematic datasheet

# Everything that the benches need, from source.
all: ctrl decks layout

# The whole-macro decks, written again by their committed generator (tests/test_decks.py checks that
# the committed decks are what it writes).
decks:
	$(PYTHON) benches/make_decks.py

# The macro at the typical corner: the access bench (two words written and read six times, then the
# walking address written and read back inside the input window); prints the access time, the wrong
# bits read and the timing chain's margins.
typical: tools all
	@echo "make typical: whole macro on transistors at tt (1.2 V, 25 C), access bench, about 6 minutes"
	@start=$$(date +%s); signoff sim signoff/altsen.toml access --corner tt && \
	  echo "make typical: done in $$(( $$(date +%s) - start )) s"

# The access bench at ss_cold with 10 fixed mismatch seeds, outside CI (about 15 minutes on 4 cores):
# every sample's access and wrong bits are in build/signoff/access-mismatch/spec/values.csv.
access-mismatch: tools all
	signoff sim signoff/altsen.toml access --corner ss_cold --samples 10 -j 4 --out $(BUILD)/signoff/access-mismatch

# Python packages of the tests and measurements, installed with pip where missing.
deps:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || { \
	  echo "make: installing pytest and numpy with pip"; \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy; }

# Tools of the machine that the benches need; a missing one stops here.
tools: pdk_root
	@for tool in ngspice yosys openroad sta iverilog vvp signoff klayout; do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; done
	@test -f $(FLOW_HOME)/Makefile || { echo "make: no OpenROAD flow scripts in $(FLOW_HOME)" >&2; exit 1; }

# Every test: the known-answer tests, then the whole sign-off run (its last line is the verdict).
test: deps
	$(PYTHON) -m pytest -q tests

check: tools all test rules
	signoff run signoff/colgroup.toml
	signoff run signoff/altsen.toml

# The kit rules LU.b and wide-line spacing measured on the drawn core by the project's own script.
rules: layout
	$(PYTHON) layout/rules.py $(BUILD)/layout/colgroup.gds --top colgroup

# Controller: the stock OpenROAD flow on the RTL (flow/ctrl_flow.sh, slow and fast corners), then
# its routed netlist, with each net's wire capacitance, as one SPICE subcircuit on the kit's
# transistor-level cells. The routed netlist's SDF at both corners is kept beside it.
CTRL_RUN = $(BUILD)/ctrl/flow/results/ihp-sg13g2/altsen_ctrl/base

ctrl: $(BUILD)/ctrl/altsen_ctrl.sp

pdk_root:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }

$(BUILD)/ctrl/altsen_ctrl_routed.v: rtl/altsen_ctrl.sv flow/ctrl_flow.sh flow/ctrl_reports.py \
    $(wildcard flow/orfs/*) | pdk_root
	flow/ctrl_flow.sh $(BUILD)/ctrl/flow
	cp $(CTRL_RUN)/6_final.spef $(BUILD)/ctrl/altsen_ctrl.spef
	cp $(CTRL_RUN)/6_final_slow.sdf $(BUILD)/ctrl/altsen_ctrl_slow.sdf
	cp $(CTRL_RUN)/6_final_fast.sdf $(BUILD)/ctrl/altsen_ctrl_fast.sdf
	cp $(CTRL_RUN)/6_final.v $@

$(BUILD)/ctrl/altsen_ctrl.sp: $(BUILD)/ctrl/altsen_ctrl_routed.v flow/ctrl_spice.py | pdk_root
	$(PYTHON) flow/ctrl_spice.py $< --spef $(BUILD)/ctrl/altsen_ctrl.spef --cells $(CELLS_SP) -o $@

# The Yosys netlist alone, on the typical Liberty (the SPICE benches use the routed one).
$(BUILD)/ctrl/altsen_ctrl.v: rtl/altsen_ctrl.sv flow/synth.tcl | pdk_root
	mkdir -p $(@D)
	TMPDIR=/tmp LIB=$(LIB_TYP) RTL=$< OUT=$@ $(YOSYS) -q -l $(@D)/yosys.log -c flow/synth.tcl

# The drawn core: one column group from the kit's PCells, and its picture for the docs.
KLAYOUT_ENV = KLAYOUT_PATH=$(KIT)/libs.tech/klayout

layout: $(BUILD)/layout/colgroup.gds

$(BUILD)/layout/colgroup.gds: layout/colgroup.py | pdk_root
	mkdir -p $(@D)
	$(KLAYOUT_ENV) COLGROUP_GDS=$@ klayout -zz -r layout/colgroup.py

layout-png: $(BUILD)/layout/colgroup.gds layout/colgroup_png.py
	$(KLAYOUT_ENV) COLGROUP_GDS=$< COLGROUP_PNG=doc/colgroup_layout.png klayout -zz -r layout/colgroup_png.py

clean:
	rm -rf $(BUILD)

# The access bench on the schematic at every corner, for the datasheet's side-by-side figures
# (one ngspice run a core).
access-schematic: tools all
	signoff sim signoff/altsen.toml access --schematic -j $(shell nproc) --out $(BUILD)/signoff/access-schematic

# The datasheet's plots in doc/img, from the whole sign-off run (`make check`) and access-schematic.
datasheet:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || { \
	  echo "make: installing matplotlib with pip"; \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib; }
	$(PYTHON) doc/datasheet_plots.py --run $(BUILD)/signoff/altsen \
	  --schematic $(BUILD)/signoff/access-schematic --out doc/img

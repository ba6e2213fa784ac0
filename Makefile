# ============================================================================
# Makefile   build, conversion and test targets of the thermometer
# ============================================================================

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff

CONFIG    = signoff/thermometer.toml
RTL_DIR   = rtl
BUILD_RTL = build/rtl

.PHONY: all rtl gates layout layout-rules conversion blocks crossings unit logic-sim flow synth test plots clean

# ----------------------------------------------------------------------------
# Main job, one conversion of each range at tt, no mismatch
# ----------------------------------------------------------------------------

all: conversion

conversion: rtl gates
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --samples 0

# ----------------------------------------------------------------------------
# Block benches without a row, recorded in the design notes
# ----------------------------------------------------------------------------

CORNERS = tt slow fast

blocks:
	for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) core_dc --corner $$corner || exit 1; \
	    $(SIGNOFF) sim $(CONFIG) ramp_start --corner $$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Crossed corners, outside CI; results recorded in doc/design_notes.rst
# ----------------------------------------------------------------------------

CROSSINGS        = benches/crossings.toml
CROSSED_CORNERS  = slow_high fast_low slow_bcs fast_wcs
CROSSED_BENCHES  = startup core_dc ramp_start noise conversion

# One target a corner, so make -j4 crossings runs the corners side by side.
# Every bench and corner runs even after a miss, and make fails at the end.
# conversion_typical is a row at tt and 27 C, so it misses at every crossed
# corner, whose temperature is -40 or 125 C.
crossings: rtl gates layout
	$(MAKE) -k $(addprefix crossing-,$(CROSSED_CORNERS))

crossing-%: rtl gates layout
	status=0; \
	for bench in $(CROSSED_BENCHES); do \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $* --samples 0 -j 1 \
	        --out build/crossings/$*/$$bench || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Control logic
# ----------------------------------------------------------------------------

# d_cosim loads the compiled design from build/rtl
rtl: $(BUILD_RTL)/thermometer_ctrl.vvp

# Icarus takes the kit's model of the clock gate alone, since the whole
# library prints a 'sorry' for each of its ifnone paths
KIT_MODELS = $(BUILD_RTL)/kit_models.v

$(KIT_MODELS): $(RTL_DIR)/kit_models.py
	$(PYTHON) $(RTL_DIR)/kit_models.py -o $@

$(BUILD_RTL)/thermometer_ctrl.vvp: $(RTL_DIR)/thermometer_ctrl_cosim.sv $(RTL_DIR)/thermometer_ctrl.sv $(KIT_MODELS)
	mkdir -p $(BUILD_RTL)
	$(IVERILOG) -g2012 -Wall -s thermometer_ctrl_cosim -o $@ $^

logic-sim:
	$(PYTHON) tests/logic/run_logic_sim.py

# The conversion bench's post runs the synthesised netlist on the kit's
# cells. GATE_NETLIST is the flow's synthesis output; point it elsewhere
# with make gates GATE_NETLIST=PATH. Yosys writes it as JSON, within the
# flow's bound and rerun, and gate_netlist.py types that out.
GATE_NETLIST ?= build/flow/results/ihp-sg13g2/thermometer_ctrl/base/1_2_yosys.v
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
BUILD_GATES   = build/gates

# written at every make, so a changed GATE_NETLIST never leaves an old copy
gates: synth
	@test -f $(GATE_NETLIST) || { echo "gates: $(GATE_NETLIST) is missing; the flow's make synth writes it" >&2; exit 1; }
	$(PYTHON) benches/gate_netlist.py $(GATE_NETLIST) --top thermometer_ctrl --kit $(STDCELL_SPICE) -o $(BUILD_GATES)/thermometer_ctrl.spice

# ----------------------------------------------------------------------------
# Physical flow of the control logic
# ----------------------------------------------------------------------------

# Each target empties build/flow first, so synth removes a full run's
# results. run_flow.py bounds each of the flow's steps by its own time and
# reruns a step once that passes it, as Yosys's ABC pass can hang. It also
# gives each run a fresh TMPDIR directly under /tmp, removed afterwards:
# without TERM, as in CI, ABC hangs for good when TMPDIR is long.
FLOW_WORK = build/flow

# the stock OpenROAD flow and its figures, outside signoff
flow:
	$(PYTHON) flow/run_flow.py --work $(FLOW_WORK)

# synthesis alone, gate netlist in
# build/flow/results/ihp-sg13g2/thermometer_ctrl/base/1_2_yosys.v
synth:
	$(PYTHON) flow/run_flow.py --work $(FLOW_WORK) --synth-only

# ----------------------------------------------------------------------------
# Drawn PTAT core
# ----------------------------------------------------------------------------

layout:
	$(PYTHON) layout/ptat_core.py

# LU.b and the wide-metal spacing, measured by the project's own script
layout-rules: layout
	$(PYTHON) layout/rule_check.py build/layout/ptat_core.gds --top ptat_core --strict

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# signoff runs every bench at every corner and ends with its verdict. The
# drawn core's own sign-off runs beside the thermometer's, its report held
# in a file and printed after: in the clean-clone CI runs the
# thermometer's last benches left cores idle. make fails if either fails.
CORE_REPORT = build/ptat_core_signoff.txt

# each configuration's commit beside its run folder, for the pictures
test: rtl gates layout layout-rules unit
	mkdir -p build/signoff
	git describe --always --dirty --abbrev=7 > build/signoff/thermometer.commit
	cp build/signoff/thermometer.commit build/signoff/ptat_core.commit
	$(SIGNOFF) run signoff/ptat_core.toml > $(CORE_REPORT) 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	wait $$core; core_status=$$?; \
	cat $(CORE_REPORT); \
	test $$status -eq 0 && test $$core_status -eq 0

# datasheet pictures from the runs of the last make test, the core's layout
# and the block diagram; RUN names another signoff output folder
RUN ?= build/signoff/thermometer

plots: layout
	$(PYTHON) doc/plot_blocks.py
	$(PYTHON) doc/plot_transfer.py $(RUN)
	$(PYTHON) doc/plot_error.py $(RUN)
	$(PYTHON) doc/plot_noise.py $(RUN)
	$(PYTHON) doc/plot_startup.py $(RUN)
	$(PYTHON) doc/plot_wake.py $(RUN)
	$(PYTHON) doc/plot_remote.py $(RUN)
	$(PYTHON) doc/plot_layout.py

clean:
	rm -rf build spec

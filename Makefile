# ============================================================================
# Makefile   build and test targets of the thermometer
# ============================================================================

IVERILOG ?= iverilog
PYTHON   ?= python3

RTL_DIR   = rtl
BUILD_RTL = build/rtl

.PHONY: rtl logic-sim

# ----------------------------------------------------------------------------
# Control logic
# ----------------------------------------------------------------------------

# d_cosim loads the compiled design from build/rtl
rtl: $(BUILD_RTL)/thermometer_ctrl.vvp

$(BUILD_RTL)/thermometer_ctrl.vvp: $(RTL_DIR)/thermometer_ctrl_cosim.sv $(RTL_DIR)/thermometer_ctrl.sv
	mkdir -p $(BUILD_RTL)
	$(IVERILOG) -g2012 -Wall -s thermometer_ctrl_cosim -o $@ $^

logic-sim:
	$(PYTHON) tests/logic/run_logic_sim.py

# ============================================================================
# Makefile   build, conversion and test targets of the thermometer
# ============================================================================

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff

CONFIG    = signoff/thermometer.toml
RTL_DIR   = rtl
BUILD_RTL = build/rtl

.PHONY: all rtl conversion unit logic-sim test clean

# ----------------------------------------------------------------------------
# Main job, one conversion of each range at tt
# ----------------------------------------------------------------------------

all: conversion

conversion: rtl
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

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

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# signoff runs every bench at every corner and ends with its verdict
test: rtl unit
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec

# ============================================================================
# thermometer_ctrl.sdc   clock, ports and derates of the control logic
# ============================================================================

current_design thermometer_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clock_period       100.0
set setup_uncertainty  0.2
set hold_uncertainty   0.05

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup $setup_uncertainty [get_clocks clk]
set_clock_uncertainty -hold  $hold_uncertainty  [get_clocks clk]

# ----------------------------------------------------------------------------
# Port drive and load
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Host inputs, synchronous to clk
# ----------------------------------------------------------------------------

# The host launches enable, range and ch from its own clk domain within
# 60 ns of a rising edge; the minimum of 0 leaves hold to the flow's own repair
set host_inputs     [get_ports {enable range ch[*]}]
set host_input_max  60.0
set host_input_min  0.0

set_input_delay -max $host_input_max -clock clk $host_inputs
set_input_delay -min $host_input_min -clock clk $host_inputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

set asynchronous_inputs [get_ports {cmp pd rst_n}]
set asynchronous_bound  10.0

# Asynchronous to clk and resolved by the two-flop synchronisers that take
# them: a 10 ns bound, no hold or removal check. PD passes its own
# synchroniser on the free-running clock before it reaches the clock gate.
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay $asynchronous_bound -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# host and ramp switches take them next edge
set output_setup 20.0
set output_hold  0.0

set_output_delay -max $output_setup -clock clk [all_outputs]
set_output_delay -min $output_hold  -clock clk [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

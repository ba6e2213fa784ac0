* ============================================================================
* bench_top.inc   whole thermometer with host, clock and logic
* ============================================================================
* Included by the whole-circuit decks, which add their own supply, supply_d,
* iref, clock_src, enable_src, range_src, pd_src, ch1_src and ch0_src
* sources, and either benches/channel_zero.inc or remote cores on the
* nets vtemp1 to vtemp3, vsns1 to vsns3, pd1 to pd3 and start1 to start3.
* The control logic runs in d_cosim and draws no current.

.include $ROOT/spice/thermometer_analog.spice

* ----------------------------------------------------------------------------
* Supplies and reference current
* ----------------------------------------------------------------------------

Rsupply      supply      vdd_pin 1
Vmeter_vdd   vdd_pin     vdd 0
Rsupply_d    supply_d    vddd_pin 1
Vmeter_vddd  vddd_pin    vddd 0

* the host sink's 10 GOhm and 0.5 pF; its 200 nA comes from the deck
Rref         iref        0 10G
Cref         iref        0 0.5p

* ----------------------------------------------------------------------------
* Host inputs, 1 ns edges through 50 Ohm
* ----------------------------------------------------------------------------

Vreset       reset_src   0 PWL(0 0 0.3u 0 0.301u {vddd})
Rclock       clock_src   clock_a  50
Renable      enable_src  enable_a 50
Rrange       range_src   range_a  50
Rreset       reset_src   reset_a  50
Rpd          pd_src      pd_a     50
Rch1         ch1_src     ch1_a    50
Rch0         ch0_src     ch0_a    50

* ----------------------------------------------------------------------------
* Analog part
* ----------------------------------------------------------------------------

Xanalog vdd 0 vddd iref ramp_rst_pin ramp_fast_pin pd_pin pd0_pin start0_pin
+       sel0_pin sel1_pin sel2_pin sel3_pin vtemp1 vtemp2 vtemp3 vsns1 vsns2 vsns3
+       cmp_pin vtemp ramp thermometer_analog

* ----------------------------------------------------------------------------
* Control logic in d_cosim
* ----------------------------------------------------------------------------

a_in  [clock_a reset_a enable_a range_a pd_a ch1_a ch0_a cmp_pin]
+     [clk rst_n enable range pd ch1 ch0 cmp] to_digital
.model to_digital adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p

* node order as in rtl/thermometer_ctrl_cosim.sv
a_ctrl [clk rst_n enable range pd ch1 ch0 cmp]
+      [ramp_rst ramp_fast pd_analog pd_core3 pd_core2 pd_core1 pd_core0
+       start3 start2 start1 start0 sel3 sel2 sel1 sel0 code_ch1 code_ch0
+       valid overflow underflow
+       code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/thermometer_ctrl.vvp"] delay=300p

a_out [ramp_rst ramp_fast pd_analog pd_core3 pd_core2 pd_core1 pd_core0
+      start3 start2 start1 start0 sel3 sel2 sel1 sel0 code_ch1 code_ch0
+      valid overflow underflow
+      code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+     [ramp_rst_a ramp_fast_a pd_analog_a pd3_a pd2_a pd1_a pd0_a
+      start3_a start2_a start1_a start0_a sel3_a sel2_a sel1_a sel0_a code_ch1_a code_ch0_a
+      valid_a overflow_a underflow_a
+      code9_a code8_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a] to_analog
* The logic's outputs reach the crossing cells through a long route, with
* edges of about 1 ns. Edges of 200 ps stopped one mismatch sample at tt
* with 'timestep too small' at the first reset edge.
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n

* flop outputs into the crossing cells, about a flop's output resistance;
* the remote cores' PD and START leave the macro at pd1 to start3
Rdrive_reset  ramp_rst_a  ramp_rst_pin  2k
Rdrive_fast   ramp_fast_a ramp_fast_pin 2k
Rdrive_pd     pd_analog_a pd_pin        2k
Rdrive_pd0    pd0_a       pd0_pin       2k
Rdrive_start0 start0_a    start0_pin    2k
Rdrive_sel0   sel0_a      sel0_pin      2k
Rdrive_sel1   sel1_a      sel1_pin      2k
Rdrive_sel2   sel2_a      sel2_pin      2k
Rdrive_sel3   sel3_a      sel3_pin      2k
Rdrive_pd1    pd1_a       pd1           2k
Rdrive_pd2    pd2_a       pd2           2k
Rdrive_pd3    pd3_a       pd3           2k
Rdrive_start1 start1_a    start1        2k
Rdrive_start2 start2_a    start2        2k
Rdrive_start3 start3_a    start3        2k
Cload_reset   ramp_rst_pin  0 2f
Cload_fast    ramp_fast_pin 0 2f
Cload_pd      pd_pin        0 2f
Cload_pd0     pd0_pin       0 2f
Cload_start0  start0_pin    0 2f
Cload_sel0    sel0_pin      0 2f
Cload_sel1    sel1_pin      0 2f
Cload_sel2    sel2_pin      0 2f
Cload_sel3    sel3_pin      0 2f

* ----------------------------------------------------------------------------
* Readout nodes
* ----------------------------------------------------------------------------

Bcode code_a 0 V = (v(code9_a)*512 + v(code8_a)*256 + v(code7_a)*128 + v(code6_a)*64
+                 + v(code5_a)*32 + v(code4_a)*16 + v(code3_a)*8 + v(code2_a)*4
+                 + v(code1_a)*2 + v(code0_a)) / {vddd}
Bchannel code_ch_a 0 V = (v(code_ch1_a)*2 + v(code_ch0_a)) / {vddd}
Btemper temper_node 0 V = temper

logic_supply: control logic on transistors through one short conversion
* ============================================================================
* logic_supply.sp   gate netlist on transistors, one short conversion
* ============================================================================
* benches/logic_supply.py adds the corner header, the kit's cells, the
* generated gate netlist and the schedule's .param lines, runs this deck
* and reads the supply current that it writes.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The logic rail is metered without the 1 Ohm of bench_top.inc: with it,
* every scratch run stopped with 'timestep too small' on the pin node at
* the first clock edges, at reltol 1e-3 and at 1e-4.
Vsupply_d      supply_d    0 {vddd}
Vmeter_vddd    supply_d    vddd 0

* crossing cells on a rail of their own, already counted by the deck
Vsupply_x      supply_x    0 {vddd}
Rsupply_x      supply_x    vddd_x 1
XW_decouple_x  vddd_x      0 cparasitic c=1p

* ----------------------------------------------------------------------------
* Host inputs, 1 ns edges through 50 Ohm, as in bench_top.inc
* ----------------------------------------------------------------------------

Vclock         clock_src   0 PULSE(0 {vddd} {period/2} {edge} {edge} {period/2-edge} {period})
Vreset         reset_src   0 PWL(0 0 {reset_time} 0 {reset_time+edge} {vddd})
Venable        enable_src  0 PWL(0 0 {enable_time} 0 {enable_time+edge} {vddd})
Vrange         range_src   0 PWL(0 0 {range_time} 0 {range_time+edge} {vddd})
Vpd            pd_src      0 0
Vchannel       channel_src 0 0
Rclock         clock_src   clock_pin 50
Rreset         reset_src   rst_n 50
Renable        enable_src  enable 50
Rrange         range_src   range 50
Rpd            pd_src      pd 50
Rchannel1      channel_src ch1 50
Rchannel0      channel_src ch0 50

* ----------------------------------------------------------------------------
* Clock tree
* ----------------------------------------------------------------------------

* The synthesised netlist has no clock tree: the host's clock reaches the
* clock gate and the two PD flops, and the gate drives the 47 gated clock
* pins alone. One sg13g2_buf_8 on VDDD stands for the host's driver and the
* tree that the flow adds, with an estimated 400 um of clock route.
Xclock_root    clk         clock_pin vddd 0 sg13g2_buf_8
XW_clock_in    clock_pin   0 cparasitic c=20f
XW_clock_tree  clk         0 cparasitic c=40f

* ----------------------------------------------------------------------------
* Comparator edge through its crossing cell
* ----------------------------------------------------------------------------

* the comparator's output stage, about 10 kOhm, into the crossing cell
Vcompare       compare_src 0 PWL(0 0 {compare_time} 0 {compare_time+edge} {vddd})
Rcompare       compare_src compare_out 10k
XW_compare     compare_out 0 cparasitic c=5f
Xbuf_compare   cmp         compare_out vddd_x 0 sg13g2_buf_1
XW_cmp         cmp         0 cparasitic c=10f

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------

* PD held low and CH at 0, as in the deck's conversions; after the reset
* every core is awake, so the first registration of CH needs no wake. The
* other cores' PD, START and the mux select are left as nodes.
Xlogic clk rst_n enable range pd ch1 ch0 cmp ramp_rst ramp_fast pd_analog
+      pd_core3 pd_core2 pd_core1 pd_core0 start3 start2 start1 start
+      sel3 sel2 sel1 sel0 code_ch1 code_ch0
+      code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+      valid overflow underflow vddd 0 thermometer_ctrl

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------

* long routes to the crossing cells at the analog blocks, whose far side
* thermometer_analog.spice loads as here
XW_ramp_rst    ramp_rst    0 cparasitic c=10f
XW_ramp_fast   ramp_fast   0 cparasitic c=10f
Xbuf_reset     reset_drive ramp_rst vddd_x 0 sg13g2_buf_1
Xbuf_fast      fast_drive  ramp_fast vddd_x 0 sg13g2_buf_1
XW_reset_drive reset_drive 0 cparasitic c=10f
XW_fast_drive  fast_drive  0 cparasitic c=10f

* pd_analog and start stay low with PD held low, so only their routes are
* loaded: with their two crossing cells on vddd_x as well, a scratch run at
* tt stopped with 'timestep too small' on vddd_x at the clock edge at 0.85 us.
XW_pd_analog   pd_analog   0 cparasitic c=10f
XW_start       start       0 cparasitic c=10f

* routes to the host's registers, estimated at 20 fF each
XW_code9       code9       0 cparasitic c=20f
XW_code8       code8       0 cparasitic c=20f
XW_code7       code7       0 cparasitic c=20f
XW_code6       code6       0 cparasitic c=20f
XW_code5       code5       0 cparasitic c=20f
XW_code4       code4       0 cparasitic c=20f
XW_code3       code3       0 cparasitic c=20f
XW_code2       code2       0 cparasitic c=20f
XW_code1       code1       0 cparasitic c=20f
XW_code0       code0       0 cparasitic c=20f
XW_valid       valid       0 cparasitic c=20f
XW_overflow    overflow    0 cparasitic c=20f
XW_underflow   underflow   0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The project's reltol 1e-4 with gear stays. At 3e-4 scratch runs stopped
* with 'timestep too small' on clock_pin at the slow and fast corners, and
* trap at 1e-3 read the charges 8 % high.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeter_vddd) v(ramp_rst) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5)
+    v(code4) v(code3) v(code2) v(code1) v(code0)
* steps of at most 10 ns between the edges, where the logic is still
tran 1n $&stop_time 0 10n
wrdata logic_supply.txt i(vmeter_vddd) v(ramp_rst) v(valid) v(code9) v(code8) v(code7)
+      v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

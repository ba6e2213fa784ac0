pd_current: supply current asleep, logic on transistors
* ============================================================================
* pd_current.sp   whole thermometer asleep, gate netlist on transistors
* ============================================================================
* Row pd_current. The analog top and the flow's synthesised gate netlist
* (make gates) run on the kit's transistors, joined directly, with IREF
* running. PD is high from the start and ENABLE high, so the logic leaves
* reset awake, sleeps after PD's synchroniser, and closes its clock gate.
* CLK runs at 10 MHz to 3 us and then stops. A second transient prints the
* sleep current after 20 ms. One run takes about 4 minutes of CPU at each
* corner, 1.5 of them in the second transient (signoff sim pd_current).

.include $ROOT/spice/thermometer_analog.spice
.include $ROOT/build/gates/thermometer_ctrl.spice

* ----------------------------------------------------------------------------
* Supplies, metered apart: analog, crossing cells, logic
* ----------------------------------------------------------------------------

Vsupply      supply      0 {vdd}
Rsupply      supply      vdd_pin 1
Vmeter_vdd   vdd_pin     vdd 0

* The analog rail's decoupling, as on the logic's rail of the conversion
* post. Without it the run at tt stopped with 'timestep too small' on
* vdd_pin, behind the 1 Ohm source, at 2.35 us.
XW_decouple  vdd         0 cparasitic c=1p

Vsupply_d    supply_d    0 {vddd}
Vmeter_cross supply_d    vddd_cross 0
Vmeter_logic supply_d    vddd 0

* the host sink of 200 nA with its 10 GOhm and 0.5 pF
Iref         iref        0 200n
Rref         iref        0 10G
Cref         iref        0 0.5p

* ----------------------------------------------------------------------------
* Host inputs, 1 ns edges through 50 Ohm
* ----------------------------------------------------------------------------

* 30 clocks, the last rising at 2.95 us
Vclock       clock_src   0 PULSE(0 {vddd} 50n 1n 1n 49n 100n 30)
Vreset       reset_src   0 PWL(0 0 0.3u 0 0.301u {vddd})
Venable      enable_src  0 {vddd}
Vrange       range_src   0 0
Vpd          pd_src      0 {vddd}
Vchannel     channel_src 0 0
Rclock       clock_src   clk       50
Rreset       reset_src   rst_n     50
Renable      enable_src  enable    50
Rrange       range_src   range     50
Rpd          pd_src      pd        50
Rchannel1    channel_src ch1       50
Rchannel0    channel_src ch0       50

* The host drives the clock pin from its own supply. Asleep only the net
* from the pin to the clock gate and the PD flops toggles, about 100 um of
* route; the tree after the gate stands still.
XW_clock       clk         0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Analog top and control logic
* ----------------------------------------------------------------------------

* CH held at 0, so the logic selects channel 0, the core inside
* thermometer_analog; the unused channels' lines sit on VSS, and the other
* cores' PD and START are left as nodes
Xanalog vdd 0 vddd_cross iref ramp_rst ramp_fast pd_analog pd_core0 start sel0 sel1 sel2 sel3
+       0 0 0 0 0 0 cmp vtemp ramp thermometer_analog


Xlogic clk rst_n enable range pd ch1 ch0 cmp ramp_rst ramp_fast pd_analog
+      pd_core3 pd_core2 pd_core1 pd_core0 start3 start2 start1 start
+      sel3 sel2 sel1 sel0 code_ch1 code_ch0
+      code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+      valid overflow underflow vddd 0 thermometer_ctrl

* long routes from the logic to the crossing cells
XW_ramp_rst    ramp_rst    0 cparasitic c=10f
XW_ramp_fast   ramp_fast   0 cparasitic c=10f
XW_pd_analog   pd_analog   0 cparasitic c=10f
XW_start       start       0 cparasitic c=10f
XW_cmp         cmp         0 cparasitic c=10f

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

* parameter that the control block reads as a vector
.csparam vddd = {vddd}

.control
set num_threads=1

* At the slow corner gmin and source stepping failed on the analog top's
* rppd nodes; a shunt of 1e-14 S from every node, as in the line bench.
* No transient fallback: 200 us of the gate netlist would cost hours.
* The kit's cells at ss and -40 C present pivots below SPARSE's default
* 1e-13, whose refusal filled the matrix: factoring took 80 times as long
* as at tt, and the run passed 30 minutes. A pivot threshold of 1e-20
* brings it back to the cost at tt.
option gshunt=1e-14 pivtol=1e-20
save i(vmeter_vdd) i(vmeter_cross) i(vmeter_logic) v(pd_analog) v(ramp_rst) v(valid)
* steps of at most 10 ns between the clock's edges, as in the post of the
* conversion bench
tran 1n 4.5u 0 10n

* ----------------------------------------------------------------------------
* Supply current asleep, CLK running and CLK stopped
* ----------------------------------------------------------------------------

meas tran asleep_at when v(pd_analog)={0.5*vddd} rise=1
meas tran vdd_running   avg i(vmeter_vdd)   from=2u   to=3u
meas tran cross_running avg i(vmeter_cross) from=2u   to=3u
meas tran logic_running avg i(vmeter_logic) from=2u   to=3u
meas tran vdd_stopped   avg i(vmeter_vdd)   from=3.5u to=4.5u
meas tran cross_stopped avg i(vmeter_cross) from=3.5u to=4.5u
meas tran logic_stopped avg i(vmeter_logic) from=3.5u to=4.5u
meas tran valid_max max v(valid) from=1u to=4.5u
meas tran reset_min min v(ramp_rst) from=1u to=4.5u

let pd_analog_ua = (vdd_running + cross_running)*1e6
let pd_logic_ua = logic_running*1e6
let pd_current_ua = pd_analog_ua + pd_logic_ua
let pd_stopped_ua = (vdd_stopped + cross_stopped + logic_stopped)*1e6
let pd_logic_stopped_ua = logic_stopped*1e6
let asleep_us = asleep_at*1e6

* the logic must hold VALID low and RAMP_RST high while asleep
let asleep_faults = (valid_max gt 0.5*{vddd}) + (reset_min lt 0.5*{vddd})

echo "asleep_us = $&asleep_us"
echo "pd_analog_ua = $&pd_analog_ua"
echo "pd_logic_ua = $&pd_logic_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "pd_stopped_ua = $&pd_stopped_ua"
echo "pd_logic_stopped_ua = $&pd_logic_stopped_ua"
echo "asleep_faults = $&asleep_faults"

* ----------------------------------------------------------------------------
* Sleep settled, CLK stopped, 20 ms
* ----------------------------------------------------------------------------

* The sleeping analog nodes drift for milliseconds after the window above,
* so a second transient from the same operating point runs to 20 ms, with
* ten clocks, which take the logic to sleep, and steps of up to 100 us
* after them; no row reads it.
alter @vclock[pulse] = [ 0 $&vddd 50n 1n 1n 49n 100n 10 ]
tran 1n 20m 0 100u
meas tran vdd_settled   avg i(vmeter_vdd)   from=19m to=20m
meas tran cross_settled avg i(vmeter_cross) from=19m to=20m
meas tran logic_settled avg i(vmeter_logic) from=19m to=20m
let pd_analog_settled_ua = (vdd_settled + cross_settled)*1e6
let pd_logic_settled_ua = logic_settled*1e6
echo "pd_analog_settled_ua = $&pd_analog_settled_ua"
echo "pd_logic_settled_ua = $&pd_logic_settled_ua"

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

ground_shift: fine crossing of a remote channel against its core's ground
* ============================================================================
* ground_shift.sp   remote ground offset and step against the fine crossing
* ============================================================================
* Row ground_shift. sense_mux, ramp_gen and the comparator with a remote
* core on channel 1 behind its 2 mm lines. The crossing time per degree
* comes from the core's V_TEMP 10 C inward and the ramp's slope.

.include $ROOT/spice/thermometer_analog.spice
.include $ROOT/benches/remote_line.inc

* ----------------------------------------------------------------------------
* Supplies and reference current
* ----------------------------------------------------------------------------

Vsupply      supply      0 {vdd}
Rsupply      supply      vdd 1
Vsupply_d    supply_d    0 {vddd}
Rsupply_d    supply_d    vddd 1

* host sink of 200 nA with its 10 GOhm and 0.5 pF
Iref         iref        0 200n
Rref         iref        0 10G
Cref         iref        0 0.5p

* ----------------------------------------------------------------------------
* Remote core's ground, offset and step through 50 Ohm
* ----------------------------------------------------------------------------

* the step source stays at 0 V until the step run alters it
Voffset      offset_src  0 0
Vstep        offset_step offset_src PULSE(0 0 22u 1n 1n 1 2)
Roffset      offset_step offset_p 50

* ----------------------------------------------------------------------------
* Logic inputs, 1 ns edges through 50 Ohm into kit cells on VDDD
* ----------------------------------------------------------------------------

* reset released at 2 us, fine range, converter and core awake
Vreset       reset_src   0 PWL(0 {vddd} 2u {vddd} 2.001u 0)
Rreset       reset_src   reset_a     50
Rfast        fast_a      0           50
Rpd          pd_a        0           50
Rcore_pd     core_pd     0           50
Rcore_start  core_start  0           50

* channel 1 selected
Vselect      select_src  0 {vddd}
Rselect      select_src  select_a    50
Rdeselect    deselect_a  0           50

Xbuf_reset   reset_drive   reset_a    vddd 0 sg13g2_buf_1
Xinv_reset   reset_drive_n reset_a    vddd 0 sg13g2_inv_1
Xbuf_fast    fast_drive    fast_a     vddd 0 sg13g2_buf_1
Xinv_pd      awake         pd_a       vddd 0 sg13g2_inv_1
Xbuf_select  select_1      select_a   vddd 0 sg13g2_buf_1
Xinv_select  select_1_n    select_a   vddd 0 sg13g2_inv_1
Xbuf_off     select_off    deselect_a vddd 0 sg13g2_buf_1
Xinv_off     select_on     deselect_a vddd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Remote channel and converter
* ----------------------------------------------------------------------------

Xremote      vdd vddd 0 offset_p core_pd core_start vtemp_1 sense_1 remote_channel

* the unused channels' lines on VSS
Xmux         vdd 0 select_off select_1 select_off select_off
+            select_on select_1_n select_on select_on
+            0 vtemp_1 0 0 0 sense_1 0 0 vtemp_sel ground_sel sense_mux
Xramp        vdd 0 ground_sel iref reset_drive reset_drive_n fast_drive ramp vbp ramp_gen
Xcompare     vdd 0 vtemp_sel ramp vbp awake compare_out comparator
Xbuf_compare cmp           compare_out vddd 0 sg13g2_buf_1
XW_cmp       cmp           0 cparasitic c=10f

* ----------------------------------------------------------------------------
* Routes, as in the analog top
* ----------------------------------------------------------------------------

Xroutes      ramp vtemp_1 vbp reset_drive fast_drive compare_out 0 analog_routes
Xmux_routes  vtemp_sel ground_sel 0 mux_routes
XW_reset_n   reset_drive_n 0 cparasitic c=10f
XW_awake     awake         0 cparasitic c=10f
XW_select    select_1      0 cparasitic c=3f
XW_select_n  select_1_n    0 cparasitic c=3f

Btemper      temper_node 0 V = temper

.csparam vddd = {vddd}

.option klu

.control
set num_threads=1

* as in the line bench: a 1e-14 S shunt for the operating point at the
* slow corner, and a 200 us fallback transient for the 50 pF filter
option gshunt=1e-14
optran 1 1 1 100n 200u 0

* ----------------------------------------------------------------------------
* Core's V_TEMP at the corner and 10 C inward
* ----------------------------------------------------------------------------

op
let die_c = v(temper_node)
let vtemp_corner = v(vtemp_1) - v(sense_1)
if die_c > 100
  let second_c = die_c - 10
else
  let second_c = die_c + 10
end
set second_value = "$&second_c"
set corner_value = "$&die_c"
set vtemp_value = "$&vtemp_corner"
option temp = $second_value
op
let vtemp_slope = (v(vtemp_1) - v(sense_1) - $vtemp_value)/($second_value - $corner_value)
set slope_value = "$&vtemp_slope"
option temp = $corner_value

* ----------------------------------------------------------------------------
* Fine crossings, each run halted at the crossing
* ----------------------------------------------------------------------------

save v(cmp) v(ramp) v(ground_sel)
let half_vddd = 0.5*vddd
stop when v(cmp) > $&half_vddd

tran 10n 108u
meas tran t_zero when v(cmp)={0.5*vddd} rise=1
meas tran ramp_early find v(ramp) at=12u
meas tran ramp_late find v(ramp) at=32u
set zero_time = "$&t_zero"
let ramp_slope = (ramp_late - ramp_early)/20u
set ramp_value = "$&ramp_slope"

alter voffset dc = -0.03
tran 10n 108u
meas tran t_low when v(cmp)={0.5*vddd} rise=1
set low_time = "$&t_low"

alter voffset dc = 0.03
tran 10n 108u
meas tran t_high when v(cmp)={0.5*vddd} rise=1
set high_time = "$&t_high"

* 0 to +30 mV at 22 us, 20 us after the release
alter voffset dc = 0
alter @vstep[pulse] = [ 0 0.03 22u 1n 1n 1 2 ]
tran 10n 108u
meas tran t_step when v(cmp)={0.5*vddd} rise=1

* ----------------------------------------------------------------------------
* Shifts in degrees
* ----------------------------------------------------------------------------

let per_degree = $slope_value/$ramp_value
let low_c = ($low_time - $zero_time)/per_degree
let high_c = ($high_time - $zero_time)/per_degree
let step_c = (t_step - $zero_time)/per_degree
let shift_c = abs(low_c)
if abs(high_c) > shift_c
  let shift_c = abs(high_c)
end
if abs(step_c) > shift_c
  let shift_c = abs(step_c)
end
let per_degree_ns = per_degree*1e9
let crossing_us = ($zero_time - 2u)*1e6
let vtemp_mv = $vtemp_value*1e3
echo "vtemp_mv = $&vtemp_mv"
echo "crossing_us = $&crossing_us"
echo "per_degree_ns = $&per_degree_ns"
echo "low_c = $&low_c"
echo "high_c = $&high_c"
echo "step_c = $&step_c"
echo "shift_c = $&shift_c"

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

coupling_shift: fine crossing of a remote channel with a 10 MHz aggressor on its V_TEMP line
* ============================================================================
* coupling_shift.sp   switching net coupled to a V_TEMP line, fine crossing
* ============================================================================
* Row coupling_shift. A remote core on channel 1 as in remote_channel, its
* V_TEMP line coupled along its length to a kit inverter switching at
* 10 MHz on VDDD, at the datasheet's largest allowed coupling of 10 fF.
* Two phases of the aggressor against none. The crossing time per degree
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

* remote core's ground source at 0 V, 50 Ohm
Voffset      offset_src  0 0
Roffset      offset_src  offset_p    50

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
* Aggressor, a kit inverter at 10 MHz with 20 fF of its own net
* ----------------------------------------------------------------------------

* held low until a run alters it
Vaggressor   aggressor_src 0 PULSE(0 0 0.5u 1n 1n 49n 100n)
Raggressor   aggressor_src aggressor_a 50
Xinv_aggressor aggressor   aggressor_a vddd 0 sg13g2_inv_1
XW_aggressor aggressor     0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Remote channel, its V_TEMP line coupled to the aggressor
* ----------------------------------------------------------------------------

Xsupply_line offset_p   core_vss  0        metal2_line
Xvtemp_line  core_vtemp vtemp_1   core_vss aggressor metal2_line_coupled coupling=10f
Xsense_line  core_vss   sense_1   0        metal2_line

Xcore        vdd vdd core_vss core_vtemp core_pd_drive core_awake start_drive start_drive_n ptat_core
Xbuf_core_pd core_pd_drive core_pd    vddd core_vss sg13g2_buf_1
Xinv_core_pd core_awake    core_pd    vddd core_vss sg13g2_inv_1
Xbuf_start   start_drive   core_start vddd core_vss sg13g2_buf_1
Xinv_start   start_drive_n core_start vddd core_vss sg13g2_inv_1
XW_core_pd   core_pd_drive core_vss cparasitic c=10f
XW_core_awake core_awake   core_vss cparasitic c=10f
XW_start     start_drive   core_vss cparasitic c=10f
XW_start_n   start_drive_n core_vss cparasitic c=10f

* ----------------------------------------------------------------------------
* Converter, the unused channels' lines on VSS
* ----------------------------------------------------------------------------

Xmux         vdd 0 select_off select_1 select_off select_off
+            select_on select_1_n select_on select_on
+            0 vtemp_1 0 0 0 sense_1 0 0 vtemp_sel ground_sel sense_mux
Xramp        vdd 0 ground_sel iref reset_drive reset_drive_n fast_drive ramp vbp ramp_gen
Xcompare     vdd 0 vtemp_sel ramp vbp awake compare_out comparator
Xbuf_compare cmp           compare_out vddd 0 sg13g2_buf_1
XW_cmp       cmp           0 cparasitic c=10f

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
let vtemp_corner = v(core_vtemp) - v(core_vss)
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
let vtemp_slope = (v(core_vtemp) - v(core_vss) - $vtemp_value)/($second_value - $corner_value)
set slope_value = "$&vtemp_slope"
option temp = $corner_value

* ----------------------------------------------------------------------------
* Fine crossings, each run halted at the crossing
* ----------------------------------------------------------------------------

save v(cmp) v(ramp)
let half_vddd = 0.5*vddd
stop when v(cmp) > $&half_vddd

tran 10n 108u
meas tran t_none when v(cmp)={0.5*vddd} rise=1
meas tran ramp_early find v(ramp) at=12u
meas tran ramp_late find v(ramp) at=32u
set none_time = "$&t_none"
let ramp_slope = (ramp_late - ramp_early)/20u
set ramp_value = "$&ramp_slope"

* The aggressor starts 25 us before the crossing without it, three filter
* time constants, so the step of its mean has fallen to 5 %, some 6 uV;
* its edges cost most of the deck's time. Two phases, a half period apart.
let first_start = floor(($none_time - 25u)/100n)*100n
let second_start = first_start + 50n
set early_start = "$&first_start"
set late_start = "$&second_start"
alter @vaggressor[pulse] = [ 0 $&vddd $early_start 1n 1n 49n 100n ]
tran 10n 108u
meas tran t_first when v(cmp)={0.5*vddd} rise=1
set first_time = "$&t_first"

alter @vaggressor[pulse] = [ 0 $&vddd $late_start 1n 1n 49n 100n ]
tran 10n 108u
meas tran t_second when v(cmp)={0.5*vddd} rise=1

* ----------------------------------------------------------------------------
* Shifts in degrees
* ----------------------------------------------------------------------------

let per_degree = $slope_value/$ramp_value
let early_phase_c = ($first_time - $none_time)/per_degree
let late_phase_c = (t_second - $none_time)/per_degree
let shift_c = abs(early_phase_c)
if abs(late_phase_c) > shift_c
  let shift_c = abs(late_phase_c)
end
let per_degree_ns = per_degree*1e9
let crossing_us = ($none_time - 2u)*1e6
let vtemp_mv = $vtemp_value*1e3
echo "vtemp_mv = $&vtemp_mv"
echo "crossing_us = $&crossing_us"
echo "per_degree_ns = $&per_degree_ns"
echo "early_phase_c = $&early_phase_c"
echo "late_phase_c = $&late_phase_c"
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

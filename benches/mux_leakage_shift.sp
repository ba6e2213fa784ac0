mux_leakage_shift: fine crossing through the sense mux against a core wired straight
* ============================================================================
* mux_leakage_shift.sp   sense mux leakage against the fine crossing
* ============================================================================
* Row mux_leakage_shift. Two converters in one deck, each with its own
* core: in copy a the core is channel 0 of sense_mux and the other three
* lines sit behind R_L and a 50 pF filter on a common source; in copy b
* the core drives the comparator directly and the ramp plates sit on VSS.
* The crossing time per degree comes from copy b's V_TEMP 10 C inward and
* its ramp's slope.

.include $ROOT/spice/thermometer_analog.spice

* ----------------------------------------------------------------------------
* Supplies and reference currents
* ----------------------------------------------------------------------------

Vsupply      supply      0 {vdd}
Rsupply      supply      vdd 1
Vsupply_d    supply_d    0 {vddd}
Rsupply_d    supply_d    vddd 1

* host sinks of 200 nA with their 10 GOhm and 0.5 pF
Iref_a       iref_a      0 200n
Rref_a       iref_a      0 10G
Cref_a       iref_a      0 0.5p
Iref_b       iref_b      0 200n
Rref_b       iref_b      0 10G
Cref_b       iref_b      0 0.5p

* ----------------------------------------------------------------------------
* Logic inputs, 1 ns edges through 50 Ohm into kit cells on VDDD
* ----------------------------------------------------------------------------

* reset released at 2 us, fine range, converters and cores awake
Vreset       reset_src   0 PWL(0 {vddd} 2u {vddd} 2.001u 0)
Rreset       reset_src   reset_a     50
Rfast        fast_a      0           50
Rpd          pd_a        0           50
Rcore_pd     core_pd     0           50
Rcore_start  core_start  0           50

* channel 0 selected
Vselect      select_src  0 {vddd}
Rselect      select_src  select_a    50
Rdeselect    deselect_a  0           50

* one set of crossing cells a copy
Xbuf_reset_a reset_drive_a   reset_a  vddd 0 sg13g2_buf_1
Xinv_reset_a reset_drive_n_a reset_a  vddd 0 sg13g2_inv_1
Xbuf_fast_a  fast_drive_a    fast_a   vddd 0 sg13g2_buf_1
Xinv_pd_a    awake_a         pd_a     vddd 0 sg13g2_inv_1
Xbuf_reset_b reset_drive_b   reset_a  vddd 0 sg13g2_buf_1
Xinv_reset_b reset_drive_n_b reset_a  vddd 0 sg13g2_inv_1
Xbuf_fast_b  fast_drive_b    fast_a   vddd 0 sg13g2_buf_1
Xinv_pd_b    awake_b         pd_a     vddd 0 sg13g2_inv_1

Xbuf_core_pd core_pd_drive   core_pd    vddd 0 sg13g2_buf_1
Xinv_core_pd core_awake      core_pd    vddd 0 sg13g2_inv_1
Xbuf_start   start_drive     core_start vddd 0 sg13g2_buf_1
Xinv_start   start_drive_n   core_start vddd 0 sg13g2_inv_1

Xbuf_select  select_0        select_a   vddd 0 sg13g2_buf_1
Xinv_select  select_0_n      select_a   vddd 0 sg13g2_inv_1
Xbuf_off     select_off      deselect_a vddd 0 sg13g2_buf_1
Xinv_off     select_on       deselect_a vddd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Other three lines, each behind R_L and a 50 pF filter
* ----------------------------------------------------------------------------

Vother       other_src   0 -0.03
Rother       other_src   other       50
XRline_1     other       line_1      0 rppd w=1u l=604u
XRline_2     other       line_2      0 rppd w=1u l=604u
XRline_3     other       line_3      0 rppd w=1u l=604u
XCline_1a    line_1      0           cap_cmim w=91.3u l=91.3u
XCline_1b    line_1      0           cap_cmim w=91.3u l=91.3u
XCline_1c    line_1      0           cap_cmim w=91.3u l=91.3u
XCline_1d    line_1      0           cap_cmim w=91.3u l=91.3u
XCline_2a    line_2      0           cap_cmim w=91.3u l=91.3u
XCline_2b    line_2      0           cap_cmim w=91.3u l=91.3u
XCline_2c    line_2      0           cap_cmim w=91.3u l=91.3u
XCline_2d    line_2      0           cap_cmim w=91.3u l=91.3u
XCline_3a    line_3      0           cap_cmim w=91.3u l=91.3u
XCline_3b    line_3      0           cap_cmim w=91.3u l=91.3u
XCline_3c    line_3      0           cap_cmim w=91.3u l=91.3u
XCline_3d    line_3      0           cap_cmim w=91.3u l=91.3u

* ----------------------------------------------------------------------------
* Copy a, core through the mux
* ----------------------------------------------------------------------------

Xcore_a      vdd vdd 0 vtemp_a core_pd_drive core_awake start_drive start_drive_n ptat_core
Xmux         vdd 0 select_0 select_off select_off select_off
+            select_0_n select_on select_on select_on
+            vtemp_a line_1 line_2 line_3 0 0 0 0 vtemp_sel ground_sel sense_mux
Xramp_a      vdd 0 ground_sel iref_a reset_drive_a reset_drive_n_a fast_drive_a ramp_a vbp_a ramp_gen
Xcompare_a   vdd 0 vtemp_sel ramp_a vbp_a awake_a compare_out_a comparator
Xbuf_cmp_a   cmp_a compare_out_a vddd 0 sg13g2_buf_1
XW_cmp_a     cmp_a 0 cparasitic c=10f

Xroutes_a    ramp_a vtemp_a vbp_a reset_drive_a fast_drive_a compare_out_a 0 analog_routes
Xmux_routes  vtemp_sel ground_sel 0 mux_routes
XW_reset_n_a reset_drive_n_a 0 cparasitic c=10f
XW_awake_a   awake_a         0 cparasitic c=10f
XW_select    select_0        0 cparasitic c=3f
XW_select_n  select_0_n      0 cparasitic c=3f

* ----------------------------------------------------------------------------
* Copy b, core wired straight to the comparator
* ----------------------------------------------------------------------------

Xcore_b      vdd vdd 0 vtemp_b core_pd_drive core_awake start_drive start_drive_n ptat_core
Xramp_b      vdd 0 0 iref_b reset_drive_b reset_drive_n_b fast_drive_b ramp_b vbp_b ramp_gen
Xcompare_b   vdd 0 vtemp_b ramp_b vbp_b awake_b compare_out_b comparator
Xbuf_cmp_b   cmp_b compare_out_b vddd 0 sg13g2_buf_1
XW_cmp_b     cmp_b 0 cparasitic c=10f

Xroutes_b    ramp_b vtemp_b vbp_b reset_drive_b fast_drive_b compare_out_b 0 analog_routes
XW_reset_n_b reset_drive_n_b 0 cparasitic c=10f
XW_awake_b   awake_b         0 cparasitic c=10f

* core control lines, as in the analog top
XW_core_pd   core_pd_drive   0 cparasitic c=10f
XW_core_awake core_awake     0 cparasitic c=10f
XW_start     start_drive     0 cparasitic c=10f
XW_start_n   start_drive_n   0 cparasitic c=10f

* readouts for the run's end and the die temperature
Bboth        both        0 V = min(v(cmp_a), v(cmp_b))
Btemper      temper_node 0 V = temper

.csparam vddd = {vddd}

.option klu

.control
set num_threads=1

* as in the line bench: a 1e-14 S shunt for the operating point at the
* slow corner, and a 200 us fallback transient for the 50 pF filters
option gshunt=1e-14
optran 1 1 1 100n 200u 0

* ----------------------------------------------------------------------------
* Copy b's V_TEMP at the corner and 10 C inward
* ----------------------------------------------------------------------------

op
let die_c = v(temper_node)
let vtemp_corner = v(vtemp_b)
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
let vtemp_slope = (v(vtemp_b) - $vtemp_value)/($second_value - $corner_value)
set slope_value = "$&vtemp_slope"
option temp = $corner_value

* ----------------------------------------------------------------------------
* Fine crossings of both copies, each run halted after the later one
* ----------------------------------------------------------------------------

save v(cmp_a) v(cmp_b) v(ramp_b) v(both)
let half_vddd = 0.5*vddd
stop when v(both) > $&half_vddd

tran 10n 108u
meas tran t_a_low when v(cmp_a)={0.5*vddd} rise=1
meas tran t_b when v(cmp_b)={0.5*vddd} rise=1
meas tran ramp_early find v(ramp_b) at=12u
meas tran ramp_late find v(ramp_b) at=32u
set low_shift = "$&t_a_low - $&t_b"
set straight_time = "$&t_b"
let ramp_slope = (ramp_late - ramp_early)/20u
set ramp_value = "$&ramp_slope"

alter vother dc = 0.2
tran 10n 108u
meas tran t_a_middle when v(cmp_a)={0.5*vddd} rise=1
meas tran t_b_middle when v(cmp_b)={0.5*vddd} rise=1
set middle_shift = "$&t_a_middle - $&t_b_middle"

alter vother dc = 0.48
tran 10n 108u
meas tran t_a_high when v(cmp_a)={0.5*vddd} rise=1
meas tran t_b_high when v(cmp_b)={0.5*vddd} rise=1

* ----------------------------------------------------------------------------
* Shifts in degrees
* ----------------------------------------------------------------------------

let per_degree = $slope_value/$ramp_value
let low_c = ($low_shift)/per_degree
let middle_c = ($middle_shift)/per_degree
let high_c = (t_a_high - t_b_high)/per_degree
let shift_c = abs(low_c)
if abs(middle_c) > shift_c
  let shift_c = abs(middle_c)
end
if abs(high_c) > shift_c
  let shift_c = abs(high_c)
end
let per_degree_ns = per_degree*1e9
let crossing_us = ($straight_time - 2u)*1e6
let vtemp_mv = $vtemp_value*1e3
echo "vtemp_mv = $&vtemp_mv"
echo "crossing_us = $&crossing_us"
echo "per_degree_ns = $&per_degree_ns"
echo "low_c = $&low_c"
echo "middle_c = $&middle_c"
echo "high_c = $&high_c"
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

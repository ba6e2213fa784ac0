converter_temp_shift: fine crossing of a fixed V_TEMP with the converter from -40 to 125 C
* ============================================================================
* converter_temp_shift.sp   converter's own temperature against the crossing
* ============================================================================
* Row converter_temp_shift. sense_mux, ramp_gen and the comparator at the
* corner's process and supply, their die at -40, 15, 70 and 125 C, with
* channel 0 at 0.25 and at 0.48 V from a source behind R_L and the 50 pF
* filter. A core apart from the converter gives the crossing time per
* degree from its V_TEMP 10 C inward and the ramp's slope.

.include $ROOT/spice/thermometer_analog.spice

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
* Logic inputs, 1 ns edges through 50 Ohm into kit cells on VDDD
* ----------------------------------------------------------------------------

* reset released at 2 us, fine range, converter and core awake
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

Xbuf_reset   reset_drive   reset_a    vddd 0 sg13g2_buf_1
Xinv_reset   reset_drive_n reset_a    vddd 0 sg13g2_inv_1
Xbuf_fast    fast_drive    fast_a     vddd 0 sg13g2_buf_1
Xinv_pd      awake         pd_a       vddd 0 sg13g2_inv_1
Xbuf_select  select_0      select_a   vddd 0 sg13g2_buf_1
Xinv_select  select_0_n    select_a   vddd 0 sg13g2_inv_1
Xbuf_off     select_off    deselect_a vddd 0 sg13g2_buf_1
Xinv_off     select_on     deselect_a vddd 0 sg13g2_inv_1

Xbuf_core_pd core_pd_drive core_pd    vddd 0 sg13g2_buf_1
Xinv_core_pd core_awake    core_pd    vddd 0 sg13g2_inv_1
Xbuf_start   start_drive   core_start vddd 0 sg13g2_buf_1
Xinv_start   start_drive_n core_start vddd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* V_TEMP source behind R_L and the 50 pF filter
* ----------------------------------------------------------------------------

Vlevel       level_src   0 0.25
Rlevel       level_src   level_a     50
XRlevel      level_a     vtemp       0 rppd w=1u l=604u
XClevel_a    vtemp       0           cap_cmim w=91.3u l=91.3u
XClevel_b    vtemp       0           cap_cmim w=91.3u l=91.3u
XClevel_c    vtemp       0           cap_cmim w=91.3u l=91.3u
XClevel_d    vtemp       0           cap_cmim w=91.3u l=91.3u

* ----------------------------------------------------------------------------
* Converter, the unused channels' lines on VSS
* ----------------------------------------------------------------------------

Xmux         vdd 0 select_0 select_off select_off select_off
+            select_0_n select_on select_on select_on
+            vtemp 0 0 0 0 0 0 0 vtemp_sel ground_sel sense_mux
Xramp        vdd 0 ground_sel iref reset_drive reset_drive_n fast_drive ramp vbp ramp_gen
Xcompare     vdd 0 vtemp_sel ramp vbp awake compare_out comparator
Xbuf_compare cmp           compare_out vddd 0 sg13g2_buf_1
XW_cmp       cmp           0 cparasitic c=10f

Xroutes      ramp vtemp vbp reset_drive fast_drive compare_out 0 analog_routes
Xmux_routes  vtemp_sel ground_sel 0 mux_routes
XW_reset_n   reset_drive_n 0 cparasitic c=10f
XW_awake     awake         0 cparasitic c=10f
XW_select    select_0      0 cparasitic c=3f
XW_select_n  select_0_n    0 cparasitic c=3f

* ----------------------------------------------------------------------------
* Core for the sensitivity, with the comparator's input device as its load
* ----------------------------------------------------------------------------

Xcore        vdd vdd 0 core_vtemp core_pd_drive core_awake start_drive start_drive_n ptat_core
Xcore_load   vdd core_vtemp comparator_input
XW_core      core_vtemp    0 cparasitic c=15f
XW_core_pd   core_pd_drive 0 cparasitic c=10f
XW_core_awake core_awake   0 cparasitic c=10f
XW_start     start_drive   0 cparasitic c=10f
XW_start_n   start_drive_n 0 cparasitic c=10f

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
* Core's V_TEMP at the corner and 10 C inward
* ----------------------------------------------------------------------------

op
let die_c = v(temper_node)
let vtemp_corner = v(core_vtemp)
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
let vtemp_slope = (v(core_vtemp) - $vtemp_value)/($second_value - $corner_value)
set slope_value = "$&vtemp_slope"

* ----------------------------------------------------------------------------
* Ramp slope at the corner temperature
* ----------------------------------------------------------------------------

save v(cmp) v(ramp)
let half_vddd = 0.5*vddd
stop when v(cmp) > $&half_vddd

option temp = $corner_value
tran 10n 108u
meas tran ramp_early find v(ramp) at=12u
meas tran ramp_late find v(ramp) at=32u
let ramp_slope = (ramp_late - ramp_early)/20u
set ramp_value = "$&ramp_slope"
let per_degree = $slope_value/$ramp_value
set per_degree_value = "$&per_degree"

* ----------------------------------------------------------------------------
* Crossings at each die temperature and level
* ----------------------------------------------------------------------------

* values cross from one run's plot to the next as shell variables
set shift_value = 0
foreach level 0.25 0.48
  alter vlevel dc = $level
  set earliest = 1
  set latest = 0
  foreach die -40 15 70 125
    option temp = $die
    tran 10n 108u
    meas tran t_cross when v(cmp)={0.5*vddd} rise=1
    if t_cross < $earliest
      set earliest = "$&t_cross"
    end
    if t_cross > $latest
      set latest = "$&t_cross"
    end
    let crossing_us = (t_cross - 2u)*1e6
    echo "crossing at $level V and $die C: $&crossing_us us"
  end
  let spread_c = ($latest - $earliest)/$per_degree_value
  echo "spread at $level V: $&spread_c C"
  if spread_c > $shift_value
    set shift_value = "$&spread_c"
  end
end

let per_degree_ns = $per_degree_value*1e9
let vtemp_mv = $vtemp_value*1e3
echo "vtemp_mv = $&vtemp_mv"
echo "per_degree_ns = $&per_degree_ns"
echo "shift_c = $shift_value"

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

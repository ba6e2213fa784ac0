restart: PTAT core restart after sleep and after a VDD brownout
* ============================================================================
* restart.sp   core restart after sleep and after a VDD brownout
* ============================================================================
* Row restart_time, two cores side by side. The first sleeps from the
* start with PD high, then wakes as the logic wakes it: PD falls and START
* is high for 32 clocks. The second runs, then VDD alone browns out to 0 V
* for 50 us and returns on a 10 us ramp with no START, its VDDSU on the
* browning supply as in the analog top, while VDDD stays.

.include $ROOT/spice/thermometer_analog.spice

* ----------------------------------------------------------------------------
* Supplies, 10 Ohm source impedance
* ----------------------------------------------------------------------------

Vsupply   supply      0 {vdd}
Rsupply   supply      vdd 10
Vsu_wake  vdd         vdd_su_wake 0

* brownout: 1 us fall from 5 us, 50 us at 0 V, 10 us rise
Vbrown    supply_b    0 PWL(0 {vdd} 5u {vdd} 6u 0 56u 0 66u {vdd})
Rbrown    supply_b    vdd_brown 10
Vsu_brown vdd_brown   vdd_su_brown 0

Vsupply_d supply_d    0 {vddd}
Rsupply_d supply_d    vddd 10

* ----------------------------------------------------------------------------
* Logic inputs, 1 ns edges through 50 Ohm into kit cells on VDDD
* ----------------------------------------------------------------------------

* PD falls at 5.05 us and START is high from the same clock for 32 clocks,
* as the logic drives them
Vpd       pd_src      0 PWL(0 {vddd} 5.05u {vddd} 5.051u 0)
Rpd       pd_src      pd_a        50
Vstart    start_src   0 PWL(0 0 5.05u 0 5.051u {vddd} 8.25u {vddd} 8.251u 0)
Rstart    start_src   start_a     50

Xbuf_pd      pd_drive      pd_a    vddd 0 sg13g2_buf_1
Xinv_pd      awake_drive   pd_a    vddd 0 sg13g2_inv_1
Xbuf_start   start_drive   start_a vddd 0 sg13g2_buf_1
Xinv_start   start_drive_n start_a vddd 0 sg13g2_inv_1
Xlow_pd      pd_low        0       vddd 0 sg13g2_buf_1
Xlow_awake   awake_low     0       vddd 0 sg13g2_inv_1
Xlow_start   start_low     0       vddd 0 sg13g2_buf_1
Xlow_start_n start_low_n   0       vddd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Cores, each loaded by a comparator input and its route
* ----------------------------------------------------------------------------

Xwake   vdd       vdd_su_wake  0 vtemp_wake  pd_drive awake_drive start_drive start_drive_n ptat_core
Xbrown  vdd_brown vdd_su_brown 0 vtemp_brown pd_low   awake_low   start_low   start_low_n   ptat_core
Xload1  vdd       vtemp_wake  comparator_input
Xload2  vdd_brown vtemp_brown comparator_input
Xroute1 vtemp_wake  0 cparasitic c=15f
Xroute2 vtemp_brown 0 cparasitic c=15f

* parameter that the control block reads as a vector
.csparam vddd = {vddd}

.control
set num_threads=1
* KLU solver, the same figures as SPARSE in less CPU time (design notes 18.2)
option klu
option method=gear reltol=1e-4
save v(xwake.s2) v(xbrown.s2) v(vdd_brown) v(supply_b) v(pd_a) v(vdd) i(vsupply) i(vsu_wake)
tran 5n 90u 0 20n

* core current as the drop across R
let iwake  = v(vdd) - v(xwake.s2)
let ibrown = v(vdd_brown) - v(xbrown.s2)

* ----------------------------------------------------------------------------
* Wake with START, from PD's fall
* ----------------------------------------------------------------------------

meas tran t_pd when v(pd_a)={0.5*vddd} fall=1
meas tran final_wake avg iwake from=80u to=90u
let err_wake = abs(iwake - final_wake) - 0.01*final_wake
meas tran t_wake when err_wake=0 fall=last
let restart_start_us = (t_wake - t_pd)*1e6

* ----------------------------------------------------------------------------
* Brownout without START, from VDD back at 1.08 V
* ----------------------------------------------------------------------------

meas tran t_back when v(supply_b)=1.0799 rise=1
meas tran final_brown avg ibrown from=80u to=90u
let err_brown = abs(ibrown - final_brown) - 0.01*final_brown
meas tran t_brown when err_brown=0 fall=last
let restart_brownout_us = max((t_brown - t_back)*1e6, 0)

* the sleeping core's draw before the wake; VDDSU is fed from the VDD node
meas tran sleep_vdd    avg i(vsupply)  from=3u to=5u
meas tran sleep_vdd_su avg i(vsu_wake) from=3u to=5u
let sleep_core_na = -sleep_vdd*1e9
let sleep_startup_na = sleep_vdd_su*1e9

echo "restart_start_us = $&restart_start_us"
echo "restart_brownout_us = $&restart_brownout_us"
echo "sleep_core_na = $&sleep_core_na"
echo "sleep_startup_na = $&sleep_startup_na"

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

noise: reading noise of VTEMP, the ramp current and the comparator
* ============================================================================
* noise.sp   .noise of the three blocks at one corner
* ============================================================================
* benches/noise.py adds the corner header and the cells, runs this deck and
* reads the spectra that it writes.

* ----------------------------------------------------------------------------
* Supply, 1 Ohm source
* ----------------------------------------------------------------------------

Vsupply      supply      0 {vdd} ac 1
Rsupply      supply      vdd 1

* ----------------------------------------------------------------------------
* Core with the comparator's input device and the route as its load
* ----------------------------------------------------------------------------

Xcore        vdd vdd 0 vtemp core_pd core_awake core_start core_start_n ptat_core

* Sense mux with channel 0 selected, the unused channels' lines on VSS.
* The deck reads VTEMP at the core: read after the mux, the on switches'
* white noise up to 100 MHz, which the comparator's 2 MHz does not pass,
* took the reading noise from 0.136 to 0.158 C at the fast corner.
Xmux         vdd 0 select_on select_off select_off select_off
+            select_off select_on select_on select_on
+            vtemp 0 0 0 0 0 0 0 vtemp_sel ground_sel sense_mux
Vselect_on   select_on   0 {vddd}
Vselect_off  select_off  0 0
Xmux_routes  vtemp_sel   ground_sel 0 mux_routes

* awake, as the logic holds the core with PD low
Vcore_pd      core_pd      0 0
Vcore_awake   core_awake   0 {vdd}
Vcore_start   core_start   0 0
Vcore_start_n core_start_n 0 {vdd}

Xload        vdd vtemp_sel comparator_input
Xroute       vtemp 0 cparasitic c=15f

* ----------------------------------------------------------------------------
* Ramp generator, RAMP held at VTEMP's value through a current sense
* ----------------------------------------------------------------------------

* host sink of 200 nA with its 10 GOhm and 0.5 pF
Iref         iref        0 200n
Rref         iref        0 10G
Cref         iref        0 0.5p

* fine range, reset released
Vreset       reset       0 0
Vfast        fast        0 0
Vreset_n     reset_n     0 {vdd}

Xramp        vdd 0 ground_sel iref reset reset_n fast ramp vbp ramp_gen
Vsense       ramp        hold 0
Vhold        hold        0 0.36 ac 1
Hcurrent     ramp_current 0 Vsense 1

* ----------------------------------------------------------------------------
* Comparator at balance
* ----------------------------------------------------------------------------

* INP from a quiet source at VTEMP's value. The servo sets INM so that OUT
* sits at half the supply; its 1e12 s time constant opens the loop at
* every frequency of the analysis.
Vinp         inp         0 0.36
Vawake       awake       0 {vdd}
Xcompare     vdd 0 inp inm vbp awake compare_out comparator
Xcompare_load compare_out 0 cparasitic c=5f

Vmid         mid         0 {vdd/2}
Eerror       error       0 compare_out mid 1
Rservo       error       servo 1G
Cservo       servo       0 1k
Eservo       inm_servo   inp servo 0 -1
Vinm         inm         inm_servo 0 ac 1

* gmin of 1e-14 S: with the default 1e-12 S, gmin stepping met a singular
* matrix at the rppd nodes at ss, -40 C and 1.32 V, and the fallback transient
* cannot balance the comparator through the servo's 1e12 s time constant.
* Three of ten mismatch samples at the slow corner met the same failure with
* it; a 1e14 Ohm shunt at every node lets Newton converge in all of them.
.option gmin=1e-14 rshunt=1e14

.control
set num_threads=1
* A failed operating point falls back to a transient from the supplies. The
* default 10 us left VTEMP 57 to 84 mV high at ss, -40 C and 1.32 V, as the
* 50 pF filter settles in about 70 us, so the fallback runs 200 us.
optran 1 1 1 100n 200u 0

* ----------------------------------------------------------------------------
* VTEMP gain through the 0 and 85 C trim points
* ----------------------------------------------------------------------------

dc temp 0 85 85
let gain = (v(vtemp)[1] - v(vtemp)[0])/85
set gain_value = "$&gain"
echo "gain_v_per_c = $&gain"

* ----------------------------------------------------------------------------
* Operating point, ramp hold and comparator input at VTEMP
* ----------------------------------------------------------------------------

op
let vtemp_value = v(vtemp)
set vtemp_text = "$&vtemp_value"
alter vinp dc = $vtemp_text
alter vhold dc = $vtemp_text
op
let ramp_current_a = i(vsense)
let offset_v = v(inm) - v(inp)
let output_v = v(compare_out)
echo "vtemp_v = $vtemp_text"
echo "ramp_current_a = $&ramp_current_a"
echo "balance_offset_v = $&offset_v"
echo "balance_output_v = $&output_v"

* ----------------------------------------------------------------------------
* Spectra, 1 Hz to 100 MHz
* ----------------------------------------------------------------------------

* each noise run opens a spectrum plot and an integral plot

noise v(vtemp) vsupply dec 20 1 100meg
setplot previous
wrdata vtemp_noise.txt onoise_spectrum

noise v(ramp_current) vhold dec 20 1 100meg
setplot previous
wrdata ramp_noise.txt onoise_spectrum

* inoise is onoise over the gain at each frequency, which gives the gain
noise v(compare_out) vinm dec 20 1 100meg
setplot previous
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

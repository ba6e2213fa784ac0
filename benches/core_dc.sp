core_dc: PTAT core over temperature and supply, DC
* ============================================================================
* core_dc.sp   PTAT core DC sweep, trim residual and line
* ============================================================================
* No row of its own. It records the core's curvature after a 0 and 85 C
* trim and the core-only line figure in the design notes. One run takes
* about 3 s at tt on one core.

.include $ROOT/spice/thermometer_analog.spice

Vsupply   supply 0 {vdd} ac 1
Rsupply   supply vdd 1
Xcore     vdd vdd 0 vtemp core_pd core_awake core_start core_start_n ptat_core

* awake, as the logic holds the core with PD low
Vcore_pd      core_pd      0 0
Vcore_awake   core_awake   0 {vdd}
Vcore_start   core_start   0 0
Vcore_start_n core_start_n 0 {vdd}

Xload     vdd vtemp comparator_input
Xroute    vtemp 0 cparasitic c=15f                       ; route to the comparator

.control
set num_threads=1
* A failed operating point falls back to a transient from the supplies. The
* default 10 us left VTEMP 57 to 84 mV high at ss, -40 C and 1.32 V, as the
* 50 pF filter settles in about 70 us, so the fallback runs 200 us.
optran 1 1 1 100n 200u 0

* ----------------------------------------------------------------------------
* Temperature sweep, 5 C steps
* ----------------------------------------------------------------------------

dc temp -40 125 5
let t = vector(34)*5 - 40
let vt = v(vtemp)

* index 8 is 0 C, index 25 is 85 C
let slope = (vt[25] - vt[8])/85
let line = vt[8] + slope*t
let residual = (vt - line)/slope
let residual_c = vecmax(abs(residual))
let vtemp_m40_v = vt[0]
let vtemp_27_v = vt[13]
let vtemp_125_v = vt[33]
let gain_mv_per_c = slope*1e3
echo "vtemp_m40_v = $&vtemp_m40_v"
echo "vtemp_27_v = $&vtemp_27_v"
echo "vtemp_125_v = $&vtemp_125_v"
echo "gain_mv_per_c = $&gain_mv_per_c"
echo "residual_c = $&residual_c"

* each analysis opens a plot of its own, so values carried on are kept as
* shell variables
set slope_value = "$&slope"

* ----------------------------------------------------------------------------
* VTEMP noise at the corner supply and temperature
* ----------------------------------------------------------------------------

noise v(vtemp) vsupply dec 20 1 100meg
setplot noise2
let noise_uv = onoise_total*1e6
let noise_c = onoise_total/$slope_value
echo "noise_uv_rms = $&noise_uv"
echo "noise_c_rms = $&noise_c"

* ----------------------------------------------------------------------------
* Core-only line, 1.08 and 1.32 V at the corner temperature
* ----------------------------------------------------------------------------

alter vsupply dc = 1.08
op
set v_low_value = "$&v(vtemp)"
alter vsupply dc = 1.32
op
let v_low = $v_low_value
let v_high = v(vtemp)
let core_line_pct = abs(v_high - v_low)/v_low*100
let core_line_c = abs(v_high - v_low)/$slope_value
echo "core_line_pct = $&core_line_pct"
echo "core_line_c = $&core_line_c"

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

core_sweep: PTAT core and its resistor units over temperature, DC
* ============================================================================
* core_sweep.sp   PTAT core and resistor units, DC temperature sweep
* ============================================================================

.include $ROOT/spice/thermometer_analog.spice

* ----------------------------------------------------------------------------
* Core with the comparator's input device and the route as its load
* ----------------------------------------------------------------------------

Vsupply      supply      0 {vdd}
Rsupply      supply      vdd 1
Xcore        vdd vdd 0 vtemp core_pd core_awake core_start core_start_n ptat_core

* awake, as the logic holds the core with PD low
Vcore_pd      core_pd      0 0
Vcore_awake   core_awake   0 {vdd}
Vcore_start   core_start   0 0
Vcore_start_n core_start_n 0 {vdd}

Xload        vdd vtemp comparator_input
Xroute       vtemp 0 cparasitic c=15f

* ----------------------------------------------------------------------------
* Resistor units of R and R_L, at their own drops in the core
* ----------------------------------------------------------------------------

* One rppd unit of R and R_L and the rhigh segment, each with about the
* drop that it carries at 2.25 uA, give R_L/R over temperature at the
* corner's resistor models.
Vunit        unit_top    0 9m
Vunit_sense  unit_top    unit_a 0
XRunit       unit_a      0 0 rppd w=2u l=30u
Vhigh        high_top    0 63m
Vhigh_sense  high_top    high_a 0
XRhigh       high_a      0 0 rhigh w=2u l=41u

.control
set num_threads=1
* A failed operating point falls back to a transient from the supplies. The
* default 10 us left VTEMP 57 to 84 mV high at ss, -40 C and 1.32 V, as the
* 50 pF filter settles in about 70 us, so the fallback runs 200 us.
optran 1 1 1 100n 200u 0

dc temp -40 125 5
let unit_ohm = 9m/i(vunit_sense)
let high_ohm = 63m/i(vhigh_sense)
wrdata core_sweep.txt v(vtemp) unit_ohm high_ohm
let points = length(v(vtemp))
echo "core_sweep_points = $&points"

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

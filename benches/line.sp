line: fine ramp crossing moved by a VDD step from 1.08 to 1.32 V
* ============================================================================
* line.sp   supply step against the fine ramp crossing time
* ============================================================================
* Row supply_shift. Analog blocks and crossing cells on transistors, VDDD
* held at the corner's value, ramp released by a 1 ns edge. The crossing
* time per degree comes from a second run 10 C away.

.include $ROOT/benches/line_top.inc

* parameters that the control block reads as vectors
.csparam vddd = {vddd}
.csparam vdd = {vdd}

.control
set num_threads=1
* KLU solver, the same figures as SPARSE in less CPU time (design notes 18.2)
option klu

* The operating point at ss, -40 C and VDD 1.32 V fails gmin and source
* stepping, with the core's rppd string nodes going singular, and its
* transient fallback under KLU ran for over ten minutes without ending.
* A shunt of 1e-12 S from every node to ground, ngspice's gmin, lets
* dynamic gmin stepping converge there. It moves shift_c by 0.004 C at the
* fast corner against 1e-14 S, which converged with the core of commit
* b74beaa but not with the present one (signoff sim line and line_range).
option gshunt=1e-12

* A failed operating point falls back to a transient from the supplies. The
* default 10 us left VTEMP 57 to 84 mV high at ss, -40 C and 1.32 V, as the
* 50 pF filter settles in about 70 us, so the fallback runs 200 us. signoff
* notes any run that needs it.
optran 1 1 1 100n 200u 0
save v(cmp_pin) v(temper_node)

* each run halts at the crossing, the last point that its measure reads
let half_vddd = 0.5*vddd
stop when v(cmp_pin) > $&half_vddd

* ----------------------------------------------------------------------------
* Crossing time per degree at the corner supply
* ----------------------------------------------------------------------------

tran 10n 108u
meas tran t_corner when v(cmp_pin)={0.5*vddd} rise=1
meas tran die_c find v(temper_node) at=1u

* second temperature 10 C inward; option takes only a shell variable
if die_c > 100
  let second_c = die_c - 10
else
  let second_c = die_c + 10
end
set second_value = "$&second_c"
set corner_value = "$&die_c"
set corner_time = "$&t_corner"
option temp = $second_value
tran 10n 108u
meas tran t_second when v(cmp_pin)={0.5*vddd} rise=1
set per_degree_value = "$&t_second"
option temp = $corner_value

* ----------------------------------------------------------------------------
* Supply step at the corner temperature, VDDD held
* ----------------------------------------------------------------------------

alter vsupply dc = 1.08
tran 10n 108u
meas tran t_low when v(cmp_pin)={0.5*vddd} rise=1
set low_time = "$&t_low"
alter vsupply dc = 1.32
tran 10n 108u
meas tran t_high when v(cmp_pin)={0.5*vddd} rise=1

let t_low_value = $low_time
let per_degree = ($per_degree_value - $corner_time)/($second_value - $corner_value)
let shift_c = abs(t_high - t_low_value)/abs(per_degree)
let per_degree_ns = per_degree*1e9
let t_low_us = t_low_value*1e6
let t_high_us = t_high*1e6
echo "crossing_low_us = $&t_low_us"
echo "crossing_high_us = $&t_high_us"
echo "per_degree_ns = $&per_degree_ns"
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

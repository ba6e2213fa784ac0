single_conversion: one conversion of the whole thermometer
* ============================================================================
* single_conversion.sp   whole thermometer, one conversion
* ============================================================================
* Run at each temperature of the fast_sweep and fine_span benches by
* benches/sweep.py, which sets the die temperature and the parameter fast.
* With the core extracted, a fine run at the slow corner takes 32 to 53 s
* of CPU (signoff sim fine_span, slow).

.param fast = 0

.include $ROOT/benches/bench_top.inc

* supplies at their corner values and a steady host sink
Vsupply      supply      0 {vdd}
Vsupply_d    supply_d    0 {vddd}
Iref         iref        0 200n

* parameters that the control block reads as vectors
.csparam fast = {fast}
.csparam vddd = {vddd}

Venable      enable_src  0 PWL(0 0 1u 0 1.001u {vddd})
Vrange       range_src   0 {fast*vddd}
Vclock       clock_src   0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)
Vpd          pd_src      0 0

.control
set num_threads=1
* KLU solver, the same figures as SPARSE in less CPU time (design notes 14.2)
option klu
* A failed operating point falls back to a transient from the supplies. The
* default 10 us left VTEMP 57 to 84 mV high at ss, -40 C and 1.32 V, as the
* 50 pF filter settles in about 70 us, so the fallback runs 200 us.
optran 1 1 1 100n 200u 0
save v(code_a) v(valid_a) v(overflow_a) v(underflow_a)

* the fast conversion ends by 29 us, the fine one by 106 us
let stop_time = 106u - 77u*fast
let half_vddd = 0.5*vddd

* The run halts where VALID rises and goes on for three clocks, past the
* fall that the measures read; the rest of the ramp measures nothing.
stop when v(valid_a) > $&half_vddd

* steps of at most 20 ns, as in the conversion bench
tran 5n $&stop_time 0 20n

let halted_at = time[length(time) - 1]
if halted_at < stop_time
  let valid_end = halted_at + 300n
  delete all
  stop when time > $&valid_end
  resume
end

meas tran code find v(code_a) when v(valid_a)={0.5*vddd} fall=1
meas tran overflow_flag  find v(overflow_a)  when v(valid_a)={0.5*vddd} fall=1
meas tran underflow_flag find v(underflow_a) when v(valid_a)={0.5*vddd} fall=1
let flags = (overflow_flag + underflow_flag)/{vddd}
echo "code = $&code"
echo "flags = $&flags"

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

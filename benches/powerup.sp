powerup: three fine conversions after power-up
* ============================================================================
* powerup.sp   codes of the first conversions after power-up
* ============================================================================
* Row code_spread. Both supplies and the host's sink rise on a 10 us ramp,
* ENABLE rises the datasheet's wait after VDD passes 1.08 V, and the logic
* converts three times on the fine range. One run takes 2.6 minutes of CPU
* at tt and 3.8 at the fast corner (signoff sim powerup).

.include $ROOT/benches/bench_top.inc
.include $ROOT/benches/channel_zero.inc

* ----------------------------------------------------------------------------
* Supplies, host sink and enable
* ----------------------------------------------------------------------------

Vsupply      supply      0 PWL(0 0 1u 0 11u {vdd})
Vsupply_d    supply_d    0 PWL(0 0 1u 0 11u {vddd})
Iref         iref        0 PWL(0 0 1u 0 11u 200n)

* datasheet wait from VDD at 1.08 V to ENABLE
.param wait_us  = 80
.param ready_us = {1 + 10*1.08/vdd}
.param enable_us = {ready_us + wait_us}
Venable      enable_src  0 PWL(0 0 {enable_us*1u} 0 {enable_us*1u + 1n} {vddd})
Vrange       range_src   0 0
Vclock       clock_src   0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)
Vpd          pd_src      0 0

.csparam vddd = {vddd}
.csparam enable_us = {enable_us}

.control
set num_threads=1
* KLU solver, the same figures as SPARSE in less CPU time (design notes 18.2)
option klu
save v(code_a) v(valid_a) v(overflow_a) v(underflow_a)
let stop_s = (enable_us + 330)*1e-6
let half_vddd = 0.5*vddd

* The run halts where each VALID rises, steps past it, and after the third
* goes on for three clocks, past the fall that the measures read; the
* rest of the fourth conversion measures nothing.
stop when v(valid_a) > $&half_vddd

* Steps of at most 20 ns, as in the conversion bench
tran 10n $&stop_s 0 20n

repeat 2
  let halted_at = time[length(time) - 1]
  if halted_at < stop_s
    let valid_end = halted_at + 300n
    delete all
    stop when time > $&valid_end
    resume
  end
  let past_at = time[length(time) - 1]
  if past_at < stop_s
    delete all
    stop when v(valid_a) > $&half_vddd
    resume
  end
end

let halted_at = time[length(time) - 1]
if halted_at < stop_s
  let valid_end = halted_at + 300n
  delete all
  stop when time > $&valid_end
  resume
end

* ----------------------------------------------------------------------------
* Codes at the falling edges of valid
* ----------------------------------------------------------------------------

meas tran code_1 find v(code_a) when v(valid_a)={0.5*vddd} fall=1
meas tran code_2 find v(code_a) when v(valid_a)={0.5*vddd} fall=2
meas tran code_3 find v(code_a) when v(valid_a)={0.5*vddd} fall=3
meas tran over_1  find v(overflow_a)  when v(valid_a)={0.5*vddd} fall=1
meas tran over_2  find v(overflow_a)  when v(valid_a)={0.5*vddd} fall=2
meas tran over_3  find v(overflow_a)  when v(valid_a)={0.5*vddd} fall=3
meas tran under_1 find v(underflow_a) when v(valid_a)={0.5*vddd} fall=1
meas tran under_2 find v(underflow_a) when v(valid_a)={0.5*vddd} fall=2
meas tran under_3 find v(underflow_a) when v(valid_a)={0.5*vddd} fall=3
let flags = (over_1 + over_2 + over_3 + under_1 + under_2 + under_3)/{vddd}
let code_spread = max(max(code_1, code_2), code_3) - min(min(code_1, code_2), code_3)

echo "code_1 = $&code_1"
echo "code_2 = $&code_2"
echo "code_3 = $&code_3"
echo "powerup_flags = $&flags"
echo "code_spread = $&code_spread"

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

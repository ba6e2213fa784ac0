channel_switch_down: first fine code after a change from channel 2 to 1 asleep
* ============================================================================
* channel_switch_down.sp   channel change while asleep, +30 mV to -30 mV
* ============================================================================
* Rows channel_switch_spread_back and wake_time_channel. Every core runs
* from the operating point, as after the logic's reset, and channel 1's
* plates start at 0 V as after a long sleep. ENABLE rises with CH at 2,
* which sleeps every other core. PD then sleeps the IP, CH moves to 1
* while it sleeps, and PD falls: the logic wakes core 1 alone, once, and
* converts twice. The first code is judged against the second.

.include $ROOT/benches/bench_top.inc
.include $ROOT/benches/channel_switch.inc

* CH 2 until 1.5 us, then 1
Vch1         ch1_src     0 PWL(0 {vddd} 1.5u {vddd} 1.501u 0)
Vch0         ch0_src     0 PWL(0 0 1.5u 0 1.501u {vddd})
Venable      enable_src  0 PWL(0 0 0.5u 0 0.501u {vddd})
Vpd          pd_src      0 PWL(0 0 1u 0 1.001u {vddd} 2u {vddd} 2.001u 0)

.ic v(xremote1.core_vtemp) = 0

.csparam vddd = {vddd}

* KLU: the three extracted cores make the matrix large, and the first
* 8 us of channel_switch_up took 58 s with it against 503 s with SPARSE
.option klu

.control
set num_threads=1
optran 1 1 1 100n 200u 0
save v(code_a) v(code_ch_a) v(valid_a) v(ramp_rst_a) v(pd_a)
let half_vddd = 0.5*vddd

* halt at the second VALID after the wake and go three clocks on
stop when v(valid_a) > $&half_vddd when time > 2.5u
tran 5n 250u 0 20n
let first_at = time[length(time) - 1]
let resume_at = first_at + 300n
delete all
stop when time > $&resume_at
resume
delete all
stop when v(valid_a) > $&half_vddd
resume
let second_at = time[length(time) - 1]
let end_at = second_at + 300n
delete all
stop when time > $&end_at
resume

meas tran pd_fall     when v(pd_a)={0.5*vddd} fall=1
meas tran release     when v(ramp_rst_a)={0.5*vddd} fall=1 td=2.1u
meas tran code_first  find v(code_a)    when v(valid_a)={0.5*vddd} fall=1 td=2.5u
meas tran code_steady find v(code_a)    when v(valid_a)={0.5*vddd} fall=2 td=2.5u
meas tran channel_first  find v(code_ch_a) when v(valid_a)={0.5*vddd} fall=1 td=2.5u
meas tran channel_steady find v(code_ch_a) when v(valid_a)={0.5*vddd} fall=2 td=2.5u
let wake_time_us = (release - pd_fall)*1e6
let code_spread = abs(code_first - code_steady)
echo "wake_time_us = $&wake_time_us"
echo "code_first = $&code_first"
echo "code_steady = $&code_steady"
echo "channel_first = $&channel_first"
echo "channel_steady = $&channel_steady"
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

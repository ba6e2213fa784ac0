channel_switch_up: first fine code after a change from channel 1 to 2
* ============================================================================
* channel_switch_up.sp   channel change while awake, -30 mV to +30 mV
* ============================================================================
* Row channel_switch_spread. Every core runs from the operating point, as
* after the logic's reset, and channel 2's plates start at 0 V as after a
* long sleep. ENABLE rises with CH at 1, which sleeps every other core, and
* falls again in the reset phase. CH moves to 2 and ENABLE rises: the logic
* sleeps core 1, wakes core 2 and converts twice. The first code is judged
* against the second. The ramp sits in its reset from the abort to the
* release, as it does after a finished conversion.

.include $ROOT/benches/bench_top.inc
.include $ROOT/benches/channel_switch.inc

* CH 1 until 1.2 us, then 2
Vch1         ch1_src     0 PWL(0 0 1.2u 0 1.201u {vddd})
Vch0         ch0_src     0 PWL(0 {vddd} 1.2u {vddd} 1.201u 0)
Venable      enable_src  0 PWL(0 0 0.5u 0 0.501u {vddd} 1u {vddd} 1.001u 0 1.5u 0 1.501u {vddd})
Vpd          pd_src      0 0

.ic v(xremote2.core_vtemp) = 0

.csparam vddd = {vddd}

* KLU: the three extracted cores make the matrix large, and the first
* 8 us of channel_switch_up took 58 s with it against 503 s with SPARSE
.option klu

.control
set num_threads=1
optran 1 1 1 100n 200u 0
save v(code_a) v(code_ch_a) v(valid_a) v(ramp_rst_a) v(enable_a)
let half_vddd = 0.5*vddd

* halt at the second VALID after the change and go three clocks on
stop when v(valid_a) > $&half_vddd when time > 2u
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

meas tran enable_rise when v(enable_a)={0.5*vddd} rise=2
meas tran release     when v(ramp_rst_a)={0.5*vddd} fall=1 td=1.6u
meas tran code_first  find v(code_a)    when v(valid_a)={0.5*vddd} fall=1 td=2u
meas tran code_steady find v(code_a)    when v(valid_a)={0.5*vddd} fall=2 td=2u
meas tran channel_first  find v(code_ch_a) when v(valid_a)={0.5*vddd} fall=1 td=2u
meas tran channel_steady find v(code_ch_a) when v(valid_a)={0.5*vddd} fall=2 td=2u
let switch_wake_us = (release - enable_rise)*1e6
let code_spread = abs(code_first - code_steady)
echo "switch_wake_us = $&switch_wake_us"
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

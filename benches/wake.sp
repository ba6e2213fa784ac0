wake: first fine codes after 1 ms and 100 ms asleep
* ============================================================================
* wake.sp   sleep, wake and first fine code of the whole thermometer
* ============================================================================
* Rows wake_time, wake_code_spread and wake_fast_code_spread. ENABLE stays
* high. PD sleeps the IP for 1 ms, wakes it for two fine conversions, then
* sleeps it for 100 ms and wakes it for one more. The first fine code after
* each wake is compared with the second conversion after the first wake,
* whose V_TEMP has long settled. RANGE then turns to the fast range while
* the IP sleeps for 100 us, and the first fast code after that wake is
* compared with the fast conversion after it. CLK stops while the IP sleeps, as the datasheet
* allows, so the long sleeps cost few time steps. One run takes 3.9
* minutes of CPU at tt and slow and 3.8 at the fast corner (signoff sim
* wake).

.include $ROOT/benches/bench_top.inc
.include $ROOT/benches/channel_zero.inc

* supplies at their corner values
Vsupply      supply      0 {vdd}
Vsupply_d    supply_d    0 {vddd}

* The host's sink runs while asleep, as the datasheet asks. For its note on
* a host that stops it, --at iref_asleep=0 stops the sink 50 ns after each
* sleep starts and restarts it iref_lead us before PD falls, on 50 ns edges.
.param iref_asleep = 1
.param iref_lead   = 0
.param iref_low    = {200n*iref_asleep}
Iref         iref        0 PWL(0 200n 2.1u 200n 2.15u {iref_low}
+                              {1001.05e-6 - iref_lead*1e-6} {iref_low} {1001.1e-6 - iref_lead*1e-6} 200n
+                              1220.1u 200n 1220.15u {iref_low}
+                              {101221.05e-6 - iref_lead*1e-6} {iref_low} {101221.1e-6 - iref_lead*1e-6} 200n
+                              101350.1u 200n 101350.15u {iref_low}
+                              {101450.05e-6 - iref_lead*1e-6} {iref_low} {101450.1e-6 - iref_lead*1e-6} 200n)

* ----------------------------------------------------------------------------
* Host clock, stopped while asleep
* ----------------------------------------------------------------------------

* four pulse trains in series: 60 clocks, then 2260 clocks from 1000 us,
* 1340 clocks from 101220 us, then clocks from 101449 us to the end
Vclock_a     clock_src   clock_b     PULSE(0 {vddd} 50n 1n 1n 49n 100n 60)
Vclock_b     clock_b     clock_c     PULSE(0 {vddd} 1000.05u 1n 1n 49n 100n 2260)
Vclock_c     clock_c     clock_d     PULSE(0 {vddd} 101220.05u 1n 1n 49n 100n 1340)
Vclock_d     clock_d     0           PULSE(0 {vddd} 101449.05u 1n 1n 49n 100n)

* ----------------------------------------------------------------------------
* Host ENABLE, RANGE and PD
* ----------------------------------------------------------------------------

Venable      enable_src  0 PWL(0 0 1u 0 1.001u {vddd})

* fast range from 101351 us, while the IP sleeps
Vrange       range_src   0 PWL(0 0 101351u 0 101351.001u {vddd})

* asleep from 2.05 us, awake from 1001.05 us, asleep from 1220.05 us after
* the second conversion, awake from 101221.05 us, asleep from 101350.05 us
* after the third, awake from 101450.05 us
Vpd          pd_src      0 PWL(0 0 2.05u 0 2.051u {vddd} 1001.05u {vddd} 1001.051u 0
+                              1220.05u 0 1220.051u {vddd} 101221.05u {vddd} 101221.051u 0
+                              101350.05u 0 101350.051u {vddd} 101450.05u {vddd} 101450.051u 0)

* parameter that the control block reads as a vector
.csparam vddd = {vddd}

.control
set num_threads=1
* KLU solver, the same figures as SPARSE in less CPU time (design notes 18.2)
option klu
* A failed operating point falls back to a transient from the supplies. The
* default 10 us left VTEMP 57 to 84 mV high at ss, -40 C and 1.32 V, as the
* 50 pF filter settles in about 70 us, so the fallback runs 200 us.
optran 1 1 1 100n 200u 0
save v(code_a) v(valid_a) v(ramp_rst_a) v(overflow_a) v(underflow_a) v(pd_a) v(vtemp)
+    v(vdd) v(xanalog.xcore.s2) v(xanalog.vbp) i(vmeter_vdd) i(vmeter_vddd)

* The clock's edges bound the steps to 50 ns while it runs; asleep, steps
* of up to 100 us cross the long sleep.
tran 20n 101545u 0 100u

* ----------------------------------------------------------------------------
* Wake time, PD falling at the pin to the first ramp release
* ----------------------------------------------------------------------------

meas tran pd_fall_1 when v(pd_a)={0.5*vddd} fall=1 td=900u
meas tran release_1 when v(ramp_rst_a)={0.5*vddd} fall=1 td=1001.1u
meas tran pd_fall_2 when v(pd_a)={0.5*vddd} fall=1 td=101000u
meas tran release_2 when v(ramp_rst_a)={0.5*vddd} fall=1 td=101221.1u
let wake_time_1ms_us   = (release_1 - pd_fall_1)*1e6
let wake_time_100ms_us = (release_2 - pd_fall_2)*1e6
let wake_time_us = max(wake_time_1ms_us, wake_time_100ms_us)
meas tran pd_fall_3 when v(pd_a)={0.5*vddd} fall=1 td=101400u
meas tran release_3 when v(ramp_rst_a)={0.5*vddd} fall=1 td=101450.1u
let wake_time_fast_us = (release_3 - pd_fall_3)*1e6

* ----------------------------------------------------------------------------
* Codes at the falling edges of VALID
* ----------------------------------------------------------------------------

meas tran code_wake_1ms   find v(code_a) when v(valid_a)={0.5*vddd} fall=1 td=1001.1u
meas tran code_steady     find v(code_a) when v(valid_a)={0.5*vddd} fall=2 td=1001.1u
meas tran code_wake_100ms find v(code_a) when v(valid_a)={0.5*vddd} fall=1 td=101221.1u
meas tran over_1  find v(overflow_a)  when v(valid_a)={0.5*vddd} fall=1 td=1001.1u
meas tran over_2  find v(overflow_a)  when v(valid_a)={0.5*vddd} fall=2 td=1001.1u
meas tran over_3  find v(overflow_a)  when v(valid_a)={0.5*vddd} fall=1 td=101221.1u
meas tran under_1 find v(underflow_a) when v(valid_a)={0.5*vddd} fall=1 td=1001.1u
meas tran under_2 find v(underflow_a) when v(valid_a)={0.5*vddd} fall=2 td=1001.1u
meas tran under_3 find v(underflow_a) when v(valid_a)={0.5*vddd} fall=1 td=101221.1u
let wake_flags = (over_1 + over_2 + over_3 + under_1 + under_2 + under_3)/{vddd}
let spread_1ms   = abs(code_wake_1ms - code_steady)
let spread_100ms = abs(code_wake_100ms - code_steady)
let code_spread = max(spread_1ms, spread_100ms)

* fast range after 100 us asleep
meas tran code_fast_wake   find v(code_a) when v(valid_a)={0.5*vddd} fall=1 td=101450.1u
meas tran code_fast_steady find v(code_a) when v(valid_a)={0.5*vddd} fall=2 td=101450.1u
meas tran over_4  find v(overflow_a)  when v(valid_a)={0.5*vddd} fall=1 td=101450.1u
meas tran over_5  find v(overflow_a)  when v(valid_a)={0.5*vddd} fall=2 td=101450.1u
meas tran under_4 find v(underflow_a) when v(valid_a)={0.5*vddd} fall=1 td=101450.1u
meas tran under_5 find v(underflow_a) when v(valid_a)={0.5*vddd} fall=2 td=101450.1u
let fast_flags = (over_4 + over_5 + under_4 + under_5)/{vddd}
let fast_code_spread = abs(code_fast_wake - code_fast_steady)

* V_TEMP at the end of the first sleep
meas tran vtemp_asleep find v(vtemp) at=1000u

* ----------------------------------------------------------------------------
* Analog supply of one reading, PD falling to the first VALID
* ----------------------------------------------------------------------------

* d_cosim's logic draws nothing; the datasheet adds the logic's share
meas tran valid_1   when v(valid_a)={0.5*vddd} rise=1 td=1001.1u
meas tran ivdd_wake  avg i(vmeter_vdd)  from=pd_fall_1 to=valid_1
meas tran ivddd_wake avg i(vmeter_vddd) from=pd_fall_1 to=valid_1
let reading_us = (valid_1 - pd_fall_1)*1e6
let reading_analog_ua = (ivdd_wake + ivddd_wake)*1e6

echo "wake_time_1ms_us = $&wake_time_1ms_us"
echo "wake_time_100ms_us = $&wake_time_100ms_us"
echo "wake_time_us = $&wake_time_us"
echo "code_wake_1ms = $&code_wake_1ms"
echo "code_wake_100ms = $&code_wake_100ms"
echo "code_steady = $&code_steady"
echo "wake_flags = $&wake_flags"
echo "code_spread = $&code_spread"
echo "wake_time_fast_us = $&wake_time_fast_us"
echo "code_fast_wake = $&code_fast_wake"
echo "code_fast_steady = $&code_fast_steady"
echo "fast_flags = $&fast_flags"
echo "fast_code_spread = $&fast_code_spread"
echo "vtemp_asleep_v = $&vtemp_asleep"
echo "reading_us = $&reading_us"
echo "reading_analog_ua = $&reading_analog_ua"

* ----------------------------------------------------------------------------
* Waveforms of the first wake, for doc/plot_wake.py
* ----------------------------------------------------------------------------

* written after every figure is printed, so no figure depends on it; the
* core's current as the drop across R
let core_drop = v(vdd) - v(xanalog.xcore.s2)
set wr_singlescale
set wr_vecnames
* every digit, since steps at 101 ms are shorter than 11 digits resolve
set numdgt=15
wrdata wake_waveforms.txt v(pd_a) core_drop v(vtemp) v(xanalog.vbp) v(ramp_rst_a)

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

remote_supply: supply current converting on a remote channel
* ============================================================================
* remote_supply.sp   analog blocks converting on channel 1, three cores asleep
* ============================================================================
* Row remote_supply_current. The analog top and three remote cores run on
* transistors, with the logic's outputs stood in by sources on the clock
* grid behind a flop's 2 kOhm, so no logic is simulated here. Core 1
* converts, one fast ramp and then one fine ramp; cores 0, 2 and 3 sleep.
* The deck prints the analog share of each conversion and the clocks that
* the logic would spend in each phase; its post benches/logic_supply.py
* adds the logic's share from the gate netlist on transistors, as for the
* conversion bench.

.include $ROOT/spice/thermometer_analog.spice
.include $ROOT/benches/remote_line.inc

* ----------------------------------------------------------------------------
* Supplies, metered
* ----------------------------------------------------------------------------

Vsupply      supply      0 {vdd}
Rsupply      supply      vdd_pin 1
Vmeter_vdd   vdd_pin     vdd 0

* the analog rail's decoupling, as in pd_current and channel_switch.inc
XW_decouple  vdd         0 cparasitic c=1p
Vsupply_d    supply_d    0 {vddd}
Rsupply_d    supply_d    vddd_pin 1
Vmeter_vddd  vddd_pin    vddd 0

* host sink of 200 nA with its 10 GOhm and 0.5 pF
Iref         iref        0 200n
Rref         iref        0 10G
Cref         iref        0 0.5p

* ----------------------------------------------------------------------------
* Logic outputs, 1 ns edges behind 2 kOhm
* ----------------------------------------------------------------------------

* fast ramp released at 1.65 us, reset again from 30.05 us for 16 clocks,
* fine ramp released at 31.65 us, all on the 10 MHz grid
Vreset       reset_src   0 PWL(0 {vddd} 1.65u {vddd} 1.651u 0 30.05u 0 30.051u {vddd} 31.65u {vddd} 31.651u 0)
Vfast        fast_src    0 PWL(0 {vddd} 30.15u {vddd} 30.151u 0)
Vhigh        high_src    0 {vddd}
Rdrive_reset reset_src   reset_pin   2k
Rdrive_fast  fast_src    fast_pin    2k
Rdrive_pd0   high_src    pd0_pin     2k
Rdrive_sel1  high_src    sel1_pin    2k
Rdrive_pd2   high_src    pd2         2k
Rdrive_pd3   high_src    pd3         2k
Rlow_pd      pd_pin      0 2k
Rlow_start0  start0_pin  0 2k
Rlow_sel0    sel0_pin    0 2k
Rlow_sel2    sel2_pin    0 2k
Rlow_sel3    sel3_pin    0 2k
Rlow_pd1     pd1         0 2k
Rlow_start1  start1      0 2k
Rlow_start2  start2      0 2k
Rlow_start3  start3      0 2k

* ----------------------------------------------------------------------------
* Converter and remote cores on grounds 30 mV apart
* ----------------------------------------------------------------------------

Xanalog vdd 0 vddd iref reset_pin fast_pin pd_pin pd0_pin start0_pin
+       sel0_pin sel1_pin sel2_pin sel3_pin vtemp1 vtemp2 vtemp3 vsns1 vsns2 vsns3
+       cmp vtemp ramp thermometer_analog

Vground1     ground1     0 -30m
Vground2     ground2     0 30m
Vground3     ground3     0 0
Xremote1     vdd vddd 0 ground1 pd1 start1 vtemp1 vsns1 remote_channel
Xremote2     vdd vddd 0 ground2 pd2 start2 vtemp2 vsns2 remote_channel
Xremote3     vdd vddd 0 ground3 pd3 start3 vtemp3 vsns3 remote_channel

* the logic's input, a flop's D pin
Xload_cmp    cmp         0 cparasitic c=2f

* parameter that the control block reads as a vector
.csparam vddd = {vddd}

* KLU: the three extracted cores make the matrix large, and the first
* 8 us of channel_switch_up took 58 s with it against 503 s with SPARSE
.option klu

.control
set num_threads=1
optran 1 1 1 100n 200u 0
save v(cmp) i(vmeter_vdd) i(vmeter_vddd)
let half_vddd = 0.5*vddd

* halt where the fine crossing passes and go three clocks on
stop when v(cmp) > $&half_vddd when time > 31.7u
tran 5n 135u 0 20n
let crossed_at = time[length(time) - 1]
let end_at = crossed_at + 300n
delete all
stop when time > $&end_at
resume

* ----------------------------------------------------------------------------
* Crossings and the logic's clocks
* ----------------------------------------------------------------------------

* code = floor((crossing - release)/T) as the logic counts it; the ramp runs
* from the release to VALID, two latency clocks, the count and the finish
meas tran cross_fast when v(cmp)=$&half_vddd rise=1 td=1.7u
meas tran cross_fine when v(cmp)=$&half_vddd rise=1 td=31.7u
let clock_period_ns = 100
let code_fast = floor((cross_fast - 1.65u)/100n)
let code_fine = floor((cross_fine - 31.65u)/100n)
let reset_clocks_fast = 17
let reset_clocks_fine = 17
let ramp_clocks_fast = code_fast + 3
let ramp_clocks_fine = code_fine + 3

* ----------------------------------------------------------------------------
* Analog supply over each ramp
* ----------------------------------------------------------------------------

meas tran ivdd_fast  avg i(vmeter_vdd)  from=1.65u  to=cross_fast
meas tran ivddd_fast avg i(vmeter_vddd) from=1.65u  to=cross_fast
meas tran ivdd_fine  avg i(vmeter_vdd)  from=31.65u to=cross_fine
meas tran ivddd_fine avg i(vmeter_vddd) from=31.65u to=cross_fine
let supply_analog_fast_ua = (ivdd_fast + ivddd_fast)*1e6
let supply_analog_fine_ua = (ivdd_fine + ivddd_fine)*1e6
let supply_analog_ua = max(supply_analog_fast_ua, supply_analog_fine_ua)

echo "code_fast = $&code_fast"
echo "code_fine = $&code_fine"
echo "supply_analog_fast_ua = $&supply_analog_fast_ua"
echo "supply_analog_fine_ua = $&supply_analog_fine_ua"
echo "supply_analog_ua = $&supply_analog_ua"
echo "clock_period_ns = $&clock_period_ns"
echo "reset_clocks_fast = $&reset_clocks_fast"
echo "reset_clocks_fine = $&reset_clocks_fine"
echo "ramp_clocks_fast = $&ramp_clocks_fast"
echo "ramp_clocks_fine = $&ramp_clocks_fine"

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

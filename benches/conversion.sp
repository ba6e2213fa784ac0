conversion: one fast and one fine conversion of the whole thermometer
* ============================================================================
* conversion.sp   whole thermometer, fast then fine conversion
* ============================================================================
* Rows conversion_typical, supply_current and untrimmed_spread. The analog
* blocks and the crossing cells are transistors; the control logic runs in
* d_cosim and draws no current, so the deck prints the analog share of the
* supply, and its post benches/logic_supply.py adds the logic's share from
* the gate netlist on transistors and prints supply_ua. With the core
* extracted, the deck takes 57 s of CPU at tt and its post 301 s (signoff
* sim conversion, tt).

.include $ROOT/benches/bench_top.inc
.include $ROOT/benches/channel_zero.inc

* supplies at their corner values and a steady host sink
Vsupply      supply      0 {vdd}
Vsupply_d    supply_d    0 {vddd}
Iref         iref        0 200n

* fast conversion from 1 us, range changed while enable is low, fine
* conversion from 30 us; the fine one ends by 134.5 us even on overflow
Venable      enable_src  0 PWL(0 0 1u 0 1.001u {vddd} 29u {vddd} 29.001u 0 30u 0 30.001u {vddd})
Vrange       range_src   0 PWL(0 {vddd} 29.5u {vddd} 29.501u 0)
Vclock       clock_src   0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)
Vpd          pd_src      0 0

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
save v(temper_node) v(code_a) v(valid_a) v(ramp_rst_a) i(vmeter_vdd) i(vmeter_vddd) v(ramp) v(vtemp) v(cmp_pin) v(overflow_a) v(underflow_a) v(clock_a)
* Steps of at most 20 ns: the clock's edges set breakpoints every 50 ns, and
* the codes at tt and slow equal those of 5 ns steps in two thirds of the
* time.

* The run halts at 30 us, then where the fine conversion's VALID rises,
* and goes on for three clocks, past the fall that the measures read; the
* rest of the fine ramp measures nothing.
let half_vddd = 0.5*vddd
stop when time > 30.001u
tran 5n 134.5u 0 20n
delete all
stop when v(valid_a) > $&half_vddd
resume

let halted_at = time[length(time) - 1]
if halted_at < 134.5u
  let valid_end = halted_at + 300n
  delete all
  stop when time > $&valid_end
  resume
end

* ----------------------------------------------------------------------------
* Codes, read at the falling edge of valid
* ----------------------------------------------------------------------------

meas tran code_fast find v(code_a) when v(valid_a)={0.5*vddd} fall=1
* A second fast conversion can end before the abort at 29 us, where the ramp
* is fast, so the fine code is the first one after ENABLE rises at 30 us.
meas tran code_fine find v(code_a) when v(valid_a)={0.5*vddd} td=30u fall=1
meas tran overflow_fine  find v(overflow_a)  when v(valid_a)={0.5*vddd} td=30u fall=1
meas tran underflow_fine find v(underflow_a) when v(valid_a)={0.5*vddd} td=30u fall=1
let flag_fine = (overflow_fine + underflow_fine)/{vddd}

* untrimmed reading against the nominal transfer
* code = 1024 * 0.480 V * (T + 273.15) / 398.15 / 0.620 V
let reading_c = code_fine/1024*0.620/0.480*398.15 - 273.15
meas tran die_c find v(temper_node) at=1u
let reading_error_c = abs(reading_c - die_c)

* ----------------------------------------------------------------------------
* Supply current, averaged over each conversion's ramp
* ----------------------------------------------------------------------------

* The logic starts a second fast conversion after the first VALID, which the
* low ENABLE at 29 us aborts or which ends before it, so the fine ramp is the
* first release after 30 us.

meas tran start_fast when v(ramp_rst_a)={0.5*vddd} fall=1
meas tran end_fast   when v(valid_a)={0.5*vddd} rise=1
meas tran start_fine when v(ramp_rst_a)={0.5*vddd} td=30u fall=1
meas tran end_fine   when v(valid_a)={0.5*vddd} td=30u rise=1
meas tran ivdd_fast  avg i(vmeter_vdd)  from=start_fast to=end_fast
meas tran ivddd_fast avg i(vmeter_vddd) from=start_fast to=end_fast
meas tran ivdd_fine  avg i(vmeter_vdd)  from=start_fine to=end_fine
meas tran ivddd_fine avg i(vmeter_vddd) from=start_fine to=end_fine
let supply_analog_fast_ua = (ivdd_fast + ivddd_fast)*1e6
let supply_analog_fine_ua = (ivdd_fine + ivddd_fine)*1e6
let supply_analog_ua = max(supply_analog_fast_ua, supply_analog_fine_ua)

* ----------------------------------------------------------------------------
* Clocks of each phase, for the logic's share in the post
* ----------------------------------------------------------------------------

meas tran clock_rise_2  when v(clock_a)={0.5*vddd} rise=2
meas tran clock_rise_12 when v(clock_a)={0.5*vddd} rise=12
let clock_period_ns = (clock_rise_12 - clock_rise_2)/10*1e9

* reset phase from the first clock edge after ENABLE rises to the release
meas tran first_edge_fast when v(clock_a)={0.5*vddd} td=1.001u rise=1
meas tran first_edge_fine when v(clock_a)={0.5*vddd} td=30.001u rise=1
let reset_clocks_fast = (start_fast - first_edge_fast)/(clock_period_ns*1e-9) + 1
let reset_clocks_fine = (start_fine - first_edge_fine)/(clock_period_ns*1e-9) + 1
let ramp_clocks_fast  = (end_fast - start_fast)/(clock_period_ns*1e-9)
let ramp_clocks_fine  = (end_fine - start_fine)/(clock_period_ns*1e-9)

echo "code_fast = $&code_fast"
echo "code_fine = $&code_fine"
echo "fine_flags = $&flag_fine"
echo "reading_error_c = $&reading_error_c"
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

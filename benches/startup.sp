startup: PTAT core settling and start-up idle current
* ============================================================================
* startup.sp   core start-up, with and without the VDDSU edge
* ============================================================================
* Rows core_settling and startup_idle_current, with the VTEMP settling
* that sets the datasheet's power-up wait and the restart of a dead loop.
* Two cores run side by side: one on a 10 us supply ramp with VDDSU joined
* to VDD, as in the analog top, and one with its supplies up, held asleep
* by PD until 20 us and then released with no START, so that no edge
* couples onto x and only the pull-up gated by vcn starts the loop. With
* the core extracted, one run takes about 30 s of one core at tt and 50 s
* at the slow corner.

.include $ROOT/spice/thermometer_analog.spice

* ----------------------------------------------------------------------------
* Supplies, 10 Ohm source impedance
* ----------------------------------------------------------------------------

Vramp   supply_ramp 0 PWL(0 0 1u 0 11u {vdd})
Rramp   supply_ramp vdd_ramp 10
Vsu1    vdd_ramp vdd_su_ramp 0

Vseq    supply_seq 0 {vdd}
Rseq    supply_seq vdd_seq 10
Vsu2    vdd_seq vdd_su_seq 0
Vseq_d  supply_seq_d 0 {vddd}
Rseq_d  supply_seq_d vddd_seq 10

* ----------------------------------------------------------------------------
* Logic levels, kit cells on each core's logic supply
* ----------------------------------------------------------------------------

* The first core's cells rise with its supply, as VDDD does at power-up.
* The second core's PD falls at 20 us through 50 Ohm with a 1 ns edge.
Xpd_ramp      pd_ramp      0      vdd_ramp 0 sg13g2_buf_1
Xawake_ramp   awake_ramp   0      vdd_ramp 0 sg13g2_inv_1
Xstart_ramp   start_ramp   0      vdd_ramp 0 sg13g2_buf_1
Xstart_n_ramp start_n_ramp 0      vdd_ramp 0 sg13g2_inv_1

Vpd_seq       pd_src       0      PWL(0 {vddd} 20u {vddd} 20.001u 0)
Rpd_seq       pd_src       pd_a   50
Xpd_seq       pd_seq       pd_a   vddd_seq 0 sg13g2_buf_1
Xawake_seq    awake_seq    pd_a   vddd_seq 0 sg13g2_inv_1
Xstart_seq    start_seq    0      vddd_seq 0 sg13g2_buf_1
Xstart_n_seq  start_n_seq  0      vddd_seq 0 sg13g2_inv_1

* the second core's supplies and PD are up when the run starts, so no
* edge couples onto x; PD holds its loop dead until 20 us
.ic v(vdd_seq)={vdd} v(vdd_su_seq)={vdd} v(vddd_seq)={vddd} v(pd_a)={vddd} v(pd_seq)={vddd}

* ----------------------------------------------------------------------------
* Cores, each loaded by a comparator input and its route
* ----------------------------------------------------------------------------

Xramp   vdd_ramp vdd_su_ramp 0 vtemp_ramp pd_ramp awake_ramp start_ramp start_n_ramp ptat_core
Xseq    vdd_seq  vdd_su_seq  0 vtemp_seq  pd_seq  awake_seq  start_seq  start_n_seq  ptat_core
Xload1  vdd_ramp vtemp_ramp comparator_input
Xload2  vdd_seq  vtemp_seq  comparator_input
Xroute1 vtemp_ramp 0 cparasitic c=15f
Xroute2 vtemp_seq  0 cparasitic c=15f

.control
set num_threads=1
option method=gear reltol=1e-4
* Steps of at most 20 ns, which change the settling by under 0.01 % from
* 5 ns steps at tt and slow and run four times faster.
tran 5n 200u 0 20n uic

* core current as the drop across R
let iramp = (v(vdd_ramp) - v(xramp.s2))
let iseq = (v(vdd_seq) - v(xseq.s2))

* source crosses 1.08 V at t0, just below so the slow corner's 1.08 V counts
* a core settled before t0 counts as 0 us
meas tran t0 when v(supply_ramp)=1.0799 rise=1
meas tran final_ramp avg iramp from=190u to=200u
let band_ramp = 0.01*final_ramp
let err_ramp = abs(iramp - final_ramp) - band_ramp
meas tran t_ramp when err_ramp=0 fall=last

let settle_ramp_us = max((t_ramp - t0)*1e6, 0)
let settle_us = settle_ramp_us

meas tran isu_ramp avg i(vsu1) from=190u to=200u
* VTEMP within 0.11 mV of its final value, 0.1 C at 1.1 mV/C
meas tran vt_final avg v(vtemp_ramp) from=190u to=200u
let vt_err = abs(v(vtemp_ramp) - vt_final) - 0.11e-3
meas tran t_vt when vt_err=0 fall=last
let vtemp_settle_us = (t_vt - t0)*1e6

let idle_current_na = abs(isu_ramp)*1e9

echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_us = $&settle_us"
echo "idle_current_na = $&idle_current_na"
echo "vtemp_settle_us = $&vtemp_settle_us"

* Restart of the second core through the pull-up alone, to 90 % of the
* first core's current, from PD's fall. At the slow corner it takes about
* 215 us, longer than the run, and the bench then prints restarted = 0 and
* no restart time.
let restart_level = 0.9*final_ramp
* The second core starts from the run's zero state, which draws a short
* surge before PD holds the loop dead, so only the time after 20 us counts.
meas tran seq_max max iseq from=20.1u to=200u
let restarted = seq_max ge restart_level
echo "restarted = $&restarted"
if restarted
  meas tran t_seq when iseq=restart_level rise=1 td=20.1u
  let restart_us = max((t_seq - 20e-6)*1e6, 0)
  echo "restart_us = $&restart_us"
end

* ----------------------------------------------------------------------------
* Waveforms of the first core, for doc/plot_startup.py
* ----------------------------------------------------------------------------

* written after every figure is printed, so no figure depends on it
set wr_singlescale
set wr_vecnames
wrdata startup_waveforms.txt v(vdd_ramp) v(vtemp_ramp) iramp

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc
.end

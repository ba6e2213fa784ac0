ramp_compare: ramp start, slope and comparator delay on both ranges
* ============================================================================
* ramp_compare.sp   ramp and comparator crossing at one temperature
* ============================================================================
* model/block_runs.py sets the die temperature and adds the parameter
* threshold, VTEMP of the core at that temperature and corner.

* the route loads' own subcircuit
.include $ROOT/spice/thermometer_analog.spice

* ----------------------------------------------------------------------------
* Supplies and reference current
* ----------------------------------------------------------------------------

Vsupply      supply      0 {vdd}
Rsupply      supply      vdd 1
Vsupply_d    supply_d    0 {vddd}
Rsupply_d    supply_d    vddd 1

* host sink of 200 nA with its 10 GOhm and 0.5 pF
Iref         iref        0 200n
Rref         iref        0 10G
Cref         iref        0 0.5p

* ----------------------------------------------------------------------------
* Logic inputs, 1 ns edges through 50 Ohm into kit buffers on VDDD
* ----------------------------------------------------------------------------

* RST edges on the 10 MHz clock grid (50 ns + k*100 ns): the fine ramp is
* released at 1.65 us, RST is set at 104.05 us for 16 clocks and the fast
* ramp is released at 105.65 us
Vreset       reset_src   0 PULSE({vddd} 0 1.65u 1n 1n 102399n 104u)
Rreset       reset_src   reset_a     50
Vfast        fast_src    0 PULSE(0 {vddd} 104.05u 1n 1n 100u 200u)
Rfast        fast_src    fast_a      50

Xbuf_reset   reset_drive reset_a     vddd 0 sg13g2_buf_1
Xbuf_fast    fast_drive  fast_a      vddd 0 sg13g2_buf_1
Xinv_reset   reset_drive_n reset_a   vddd 0 sg13g2_inv_1

* PD held low, so the comparator is awake, through the analog top's cell
Rpd          pd_a        0           50
Xinv_pd      awake       pd_a        vddd 0 sg13g2_inv_1
Xawake_wire  awake       0           cparasitic c=10f

* ----------------------------------------------------------------------------
* Ramp generator and comparator
* ----------------------------------------------------------------------------

Xramp        vdd 0 ground_sel iref reset_drive reset_drive_n fast_drive ramp vbp ramp_gen

* VTEMP stand-in with the core's output impedance: about R_L (157 kOhm of
* rppd) and the 50 pF filter, so the comparator's kick lands as in the core
Vthreshold   threshold   0 {threshold}
Rthreshold_a threshold   vtemp_a 50
XRthreshold  vtemp_a     vtemp       0 rppd w=1u l=604u
XCthreshold_a vtemp      0           cap_cmim w=91.3u l=91.3u
XCthreshold_b vtemp      0           cap_cmim w=91.3u l=91.3u
XCthreshold_c vtemp      0           cap_cmim w=91.3u l=91.3u
XCthreshold_d vtemp      0           cap_cmim w=91.3u l=91.3u

* sense mux, channel 0 selected through the analog top's cells, the
* unused channels' lines on VSS, their selects from one cell each
Xmux         vdd 0 select_0 select_off select_off select_off
+            select_0_n select_on select_on select_on
+            vtemp 0 0 0 0 0 0 0 vtemp_sel ground_sel sense_mux
Xbuf_select  select_0   vddd        vddd 0 sg13g2_buf_1
Xinv_select  select_0_n vddd        vddd 0 sg13g2_inv_1
Xbuf_off     select_off 0           vddd 0 sg13g2_buf_1
Xinv_off     select_on  0           vddd 0 sg13g2_inv_1
Xmux_routes  vtemp_sel  ground_sel  0 mux_routes

Xcompare     vdd 0 vtemp_sel ramp vbp awake compare_out comparator
Xbuf_compare compare_cell compare_out vddd 0 sg13g2_buf_1
Xcell_input  compare_cell 0 cparasitic c=2f

* ----------------------------------------------------------------------------
* Routes between the blocks, from the analog top
* ----------------------------------------------------------------------------

Xroutes      ramp vtemp vbp reset_drive fast_drive compare_out 0 analog_routes

.control
set num_threads=1
* A failed operating point falls back to a transient from the supplies. The
* default 10 us left VTEMP 57 to 84 mV high at ss, -40 C and 1.32 V, as the
* 50 pF filter settles in about 70 us, so the fallback runs 200 us.
optran 1 1 1 100n 200u 0
save v(ramp) v(compare_cell) v(supply_d)
tran 10n 131.4u

* ----------------------------------------------------------------------------
* Crossings of the ramp and of the buffered comparator output
* ----------------------------------------------------------------------------

let half = 0.5*v(supply_d)[0]
meas tran output_fine_s when v(compare_cell)=$&half rise=1 td=2u
meas tran output_fast_s when v(compare_cell)=$&half rise=1 td=106u
echo "output_fine_s = $&output_fine_s"
echo "output_fast_s = $&output_fast_s"

* uniform 10 ns grid for the line fits
linearize v(ramp)
wrdata ramp_compare.txt v(ramp)

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

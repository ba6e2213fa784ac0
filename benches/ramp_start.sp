ramp_start: ramp_gen start, slopes and reset floor on both ranges
* ============================================================================
* ramp_start.sp   ramp start, slope and reset floor
* ============================================================================
* No row of its own. It records the ramp's start value after a real reset
* release (findings R7 and S2) and its slopes in the design notes, and is run
* by make blocks. One run takes about 5 s at tt on one core.

* the route loads' own subcircuit
.include $ROOT/spice/thermometer_analog.spice

* ----------------------------------------------------------------------------
* Supplies and reference current
* ----------------------------------------------------------------------------

Vsupply      supply      0 {vdd}
Rsupply      supply      vdd 1
Vmeter       vdd         vdd_ramp 0
Vsupply_d    supply_d    0 {vddd}
Rsupply_d    supply_d    vddd 1

* host sink of 200 nA with its 10 GOhm and 0.5 pF
Iref         iref        0 200n
Rref         iref        0 10G
Cref         iref        0 0.5p

* ----------------------------------------------------------------------------
* Logic inputs, 1 ns edges through 50 Ohm into kit buffers on VDDD
* ----------------------------------------------------------------------------

* RST edges on the 10 MHz clock grid (50 ns + k*100 ns): released at
* 1.65 us, set at 104.05 us for 16 clocks, released at 105.65 us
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
* Ramp generator with the comparator as its load
* ----------------------------------------------------------------------------

Xramp        vdd_ramp 0 ground_sel iref reset_drive reset_drive_n fast_drive ramp vbp ramp_gen

* threshold of 0.36 V through about 100 kOhm of rppd, with a 2 pF plate
* like the core's VTEMP filter
Vthreshold   threshold   0 0.36
Rthreshold_a threshold   vtemp_a 50
XRthreshold  vtemp_a     vtemp       0 rppd w=1u l=385u
XCthreshold  vtemp       0           cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* Sense mux, channel 0 selected through the analog top's cells
* ----------------------------------------------------------------------------

* the unused channels' lines on VSS, their selects from one cell each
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

* ----------------------------------------------------------------------------
* Routes between the blocks, from the analog top
* ----------------------------------------------------------------------------

Xroutes      ramp vtemp vbp reset_drive fast_drive compare_out 0 analog_routes

* long idle: the ramp sits at VDD when the first reset begins
.ic v(ramp)={vdd}

.control
set num_threads=1
* A failed operating point falls back to a transient from the supplies. The
* default 10 us left VTEMP 57 to 84 mV high at ss, -40 C and 1.32 V, as the
* 50 pF filter settles in about 70 us, so the fallback runs 200 us.
optran 1 1 1 100n 200u 0
save v(ramp) v(reset_drive) v(supply_d) i(vmeter)
tran 10n 131.4u

* ----------------------------------------------------------------------------
* Release instants and supply current
* ----------------------------------------------------------------------------

let half = 0.5*v(supply_d)[0]
meas tran t_fine when v(reset_drive)=$&half fall=1
meas tran t_fast when v(reset_drive)=$&half fall=2
meas tran supply_fine avg i(vmeter) from=50u to=100u
meas tran supply_fast avg i(vmeter) from=110u to=130u
set release_fine = $&t_fine
set release_fast = $&t_fast
let supply_fine_na = supply_fine*1e9
let supply_fast_na = supply_fast*1e9
set supply_fine_na = $&supply_fine_na
set supply_fast_na = $&supply_fast_na

* Uniform 10 ns grid, so that windows become index ranges. Values at the
* release-based instants are interpolated between grid points.
linearize v(ramp)
let step = 10n
let ramp = v(ramp)

* ----------------------------------------------------------------------------
* Reset floor and fine range
* ----------------------------------------------------------------------------

let at = ($release_fine - 5n)/step
let i = floor(at)
let reset_floor_mv = (ramp[i] + (at - i)*(ramp[i+1] - ramp[i]))*1e3

let at = ($release_fine + 100n)/step
let i = floor(at)
let start_mv = (ramp[i] + (at - i)*(ramp[i+1] - ramp[i]))*1e3

let at = ($release_fine + 1u)/step
let i = floor(at)
let first_fine = ramp[i] + (at - i)*(ramp[i+1] - ramp[i])

let at = ($release_fine + 50u)/step
let i = floor(at)
let middle_fine = ramp[i] + (at - i)*(ramp[i+1] - ramp[i])

let at = ($release_fine + 102.4u)/step
let i = floor(at)
let full_fine_v = ramp[i] + (at - i)*(ramp[i+1] - ramp[i])

* Slope from 1 us to 50 us, below the comparator threshold: the
* comparator's output edge kicks VBP and bends the ramp after the crossing.
let slope_fine_v_per_us = (middle_fine - first_fine)/49

* Slope in a 5 us window sliding from 1 us after release, against the
* first window, while the window ends below 0.56 V.
let begin = floor(($release_fine + 1u)/step)
let span = ramp[begin, begin + 10140]
let below = mean(span lt 0.56)*length(span)
let last = begin + below - 1
let slopes = ramp[begin + 500, last] - ramp[begin, last - 500]
let worst_fine = vecmax(abs(slopes/slopes[0] - 1))*100

* ----------------------------------------------------------------------------
* Fast range
* ----------------------------------------------------------------------------

let at = ($release_fast + 0.25u)/step
let i = floor(at)
let first_fast = ramp[i] + (at - i)*(ramp[i+1] - ramp[i])

let at = ($release_fast + 12.25u)/step
let i = floor(at)
let middle_fast = ramp[i] + (at - i)*(ramp[i+1] - ramp[i])

let at = ($release_fast + 25.6u)/step
let i = floor(at)
let full_fast_v = ramp[i] + (at - i)*(ramp[i+1] - ramp[i])
let slope_fast_v_per_us = (middle_fast - first_fast)/12

* 1.25 us windows from 0.25 us after release
let begin = floor(($release_fast + 0.25u)/step)
let span = ramp[begin, begin + 2535]
let below = mean(span lt 0.56)*length(span)
let last = begin + below - 1
let slopes = ramp[begin + 125, last] - ramp[begin, last - 125]
let worst_fast = vecmax(abs(slopes/slopes[0] - 1))*100

* The windows run past the comparator's crossing at 0.36 V, so the
* linearity figures include the bend of the output edge's kick on VBP.
* Before the crossing the fine ramp stays within about 0.1 %.
let linearity_pct = max(worst_fine, worst_fast)

echo "start_mv = $&start_mv"
echo "slope_fine_v_per_us = $&slope_fine_v_per_us"
echo "slope_fast_v_per_us = $&slope_fast_v_per_us"
echo "full_fine_v = $&full_fine_v"
echo "full_fast_v = $&full_fast_v"
echo "linearity_pct = $&linearity_pct"
echo "reset_floor_mv = $&reset_floor_mv"
echo "linearity_fine_pct = $&worst_fine"
echo "linearity_fast_pct = $&worst_fast"
echo "supply_fine_na = $supply_fine_na"
echo "supply_fast_na = $supply_fast_na"

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

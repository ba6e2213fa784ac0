capacitance: C(V) of MOS, varactor and MIM capacitors at V_TEMP
* ============================================================================
* capacitance.sp   gate capacitance per area at V_TEMP bias
* ============================================================================
* No row of its own. It gives the C(V) figures behind design review finding
* P5, run from benches/capacitance.toml outside CI. One run takes about
* 1 s on one core.
*
* Each device sits alone on its own node, so the one AC source of each
* branch sees only its own device. No cparasitic here, since a wire load
* would add to the capacitance being measured.

* ----------------------------------------------------------------------------
* Bias sources, 1 kOhm each
* ----------------------------------------------------------------------------

Vhv_pmos     hv_pmos_src   0  dc 0.2 ac 1
Rhv_pmos     hv_pmos_src   hv_pmos   1k
Vlv_pmos     lv_pmos_src   0  dc 0.2 ac 1
Rlv_pmos     lv_pmos_src   lv_pmos   1k
Vvaractor    varactor_src  0  dc 0.2 ac 1
Rvaractor    varactor_src  varactor  1k
Vcmim        cmim_src      0  dc 0.2 ac 1
Rcmim        cmim_src      cmim      1k

* ----------------------------------------------------------------------------
* Devices under test, gate on the node, the rest on VSS
* ----------------------------------------------------------------------------

Xhv_pmos     0 hv_pmos 0 0              sg13_hv_pmos w=10u l=10u             ; plan's device, 100 um2
Xlv_pmos     0 lv_pmos 0 0              sg13_lv_pmos w=10u l=10u             ; thin oxide, same 100 um2
Xvaractor    varactor 0 varactor 0      sg13_hv_svaricap w=9.74u l=0.8u Nx=10  ; largest cell, best gate fill
Xcmim        cmim 0                     cap_cmim w=10u l=10u                 ; reference, 100 um2

* ----------------------------------------------------------------------------
* Bias sweep, one AC point at 10 kHz a bias
* ----------------------------------------------------------------------------

.control
set num_threads=1

* drawn gate areas in um2. The varactor's cell is its NWell box in the kit's
* PCell (SVaricap_code.py), 2*Nx*(l+0.25)+1.05 by w+1.54 um at w = 9.74 um.
let area_hv_pmos  = 10*10
let area_lv_pmos  = 10*10
let area_varactor = 2*10*9.74*0.8
let area_cell     = (2*10*(0.8+0.25)+1.05)*(9.74+1.54)
let area_cmim     = 10*10
let omega         = 2*pi*10k

let c_hv_pmos  = vector(6)
let c_lv_pmos  = vector(6)
let c_varactor = vector(6)
let c_cmim     = vector(6)
let index      = 0

* C = Im(I/V)/omega, with I through the 1 kOhm and V at the device. Each
* ac opens a plot of its own, so the results are kept in the const plot.
foreach bias 0.20 0.25 0.30 0.36 0.42 0.48
  alter vhv_pmos  dc = $bias
  alter vlv_pmos  dc = $bias
  alter vvaractor dc = $bias
  alter vcmim     dc = $bias
  ac lin 1 10k 10k
  let const.c_hv_pmos[const.index]  = imag((v(hv_pmos_src)-v(hv_pmos))/1k/v(hv_pmos))/const.omega
  let const.c_lv_pmos[const.index]  = imag((v(lv_pmos_src)-v(lv_pmos))/1k/v(lv_pmos))/const.omega
  let const.c_varactor[const.index] = imag((v(varactor_src)-v(varactor))/1k/v(varactor))/const.omega
  let const.c_cmim[const.index]     = imag((v(cmim_src)-v(cmim))/1k/v(cmim))/const.omega
  let const.index = const.index + 1
end
setplot const

* ----------------------------------------------------------------------------
* Figures in fF/um2, swing as largest over least minus 1
* ----------------------------------------------------------------------------

let hv_pmos  = c_hv_pmos*1e15/area_hv_pmos
let lv_pmos  = c_lv_pmos*1e15/area_lv_pmos
let varactor = c_varactor*1e15/area_varactor
let cmim     = c_cmim*1e15/area_cmim

let hv_pmos_ff_per_um2_min       = vecmin(hv_pmos)
let hv_pmos_ff_per_um2_max       = vecmax(hv_pmos)
let hv_pmos_swing_pct            = (vecmax(hv_pmos)/vecmin(hv_pmos) - 1)*100
let lv_pmos_ff_per_um2_min       = vecmin(lv_pmos)
let lv_pmos_ff_per_um2_max       = vecmax(lv_pmos)
let lv_pmos_swing_pct            = (vecmax(lv_pmos)/vecmin(lv_pmos) - 1)*100
let varactor_ff_per_um2_min      = vecmin(varactor)
let varactor_ff_per_um2_max      = vecmax(varactor)
let varactor_swing_pct           = (vecmax(varactor)/vecmin(varactor) - 1)*100
let varactor_cell_ff_per_um2_min = vecmin(c_varactor)*1e15/area_cell
let cmim_ff_per_um2_min          = vecmin(cmim)
let cmim_ff_per_um2_max          = vecmax(cmim)
let cmim_swing_pct               = (vecmax(cmim)/vecmin(cmim) - 1)*100

echo "hv_pmos_ff_per_um2_min = $&hv_pmos_ff_per_um2_min"
echo "hv_pmos_ff_per_um2_max = $&hv_pmos_ff_per_um2_max"
echo "hv_pmos_swing_pct = $&hv_pmos_swing_pct"
echo "lv_pmos_ff_per_um2_min = $&lv_pmos_ff_per_um2_min"
echo "lv_pmos_ff_per_um2_max = $&lv_pmos_ff_per_um2_max"
echo "lv_pmos_swing_pct = $&lv_pmos_swing_pct"
echo "varactor_ff_per_um2_min = $&varactor_ff_per_um2_min"
echo "varactor_ff_per_um2_max = $&varactor_ff_per_um2_max"
echo "varactor_swing_pct = $&varactor_swing_pct"
echo "varactor_cell_ff_per_um2_min = $&varactor_cell_ff_per_um2_min"
echo "cmim_ff_per_um2_min = $&cmim_ff_per_um2_min"
echo "cmim_ff_per_um2_max = $&cmim_ff_per_um2_max"
echo "cmim_swing_pct = $&cmim_swing_pct"

* ----------------------------------------------------------------------------
* Curve, one figure a bias in mV
* ----------------------------------------------------------------------------

let point = 0
foreach millivolt 200 250 300 360 420 480
  let hv_point       = hv_pmos[point]
  let lv_point       = lv_pmos[point]
  let varactor_point = varactor[point]
  let cmim_point     = cmim[point]
  echo "hv_pmos_ff_per_um2_at_$millivolt = $&hv_point"
  echo "lv_pmos_ff_per_um2_at_$millivolt = $&lv_point"
  echo "varactor_ff_per_um2_at_$millivolt = $&varactor_point"
  echo "cmim_ff_per_um2_at_$millivolt = $&cmim_point"
  let point = point + 1
end

* ----------------------------------------------------------------------------
* Run time, read by doc/bench_times.py
* ----------------------------------------------------------------------------

* rusage prints elapsed time in this ngspice build; cpu_time.py prints the
* process's own CPU time
rusage totalcputime
shell python3 $ROOT/benches/cpu_time.py
.endc

.end

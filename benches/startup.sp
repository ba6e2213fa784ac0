startup: PTAT core settling and start-up idle current
* ============================================================================
* startup.sp   core start-up from a supply ramp and from zero
* ============================================================================
* Rows core_settling and startup_idle_current, and the VTEMP settling
* that sets the datasheet's power-up wait. Two cores run side by side: one
* powered by a 10 us ramp, one at full supply from the loop's zero state.
* One run takes about 20 s at tt on one core.

.include $ROOT/spice/thermometer_analog.spice

* ----------------------------------------------------------------------------
* Supplies, 10 Ohm source impedance
* ----------------------------------------------------------------------------

Vramp   supply_ramp 0 PWL(0 0 1u 0 11u {vdd})
Rramp   supply_ramp vdd_ramp 10
Vsu1    vdd_ramp vdd_su_ramp 0

Vfull   supply_full 0 {vdd}
Rfull   supply_full vdd_full 10
Vsu2    vdd_full vdd_su_full 0

* ----------------------------------------------------------------------------
* Cores, each loaded by a comparator input and its route
* ----------------------------------------------------------------------------

Xramp   vdd_ramp vdd_su_ramp 0 vtemp_ramp ptat_core
Xzero   vdd_full vdd_su_full 0 vtemp_zero ptat_core
Xload1  vdd_ramp vtemp_ramp comparator_input
Xload2  vdd_full vtemp_zero comparator_input
Xroute1 vtemp_ramp 0 cparasitic c=15f
Xroute2 vtemp_zero 0 cparasitic c=15f

* Zero state: every loop node off and x low, the state of a loop that
* stopped while VDDSU stayed up.
.ic v(vdd_full)={vdd} v(vdd_su_full)={vdd} v(xzero.a)={vdd} v(xzero.b)=0 v(xzero.x)=0 v(xzero.vcp)={vdd} v(xzero.vcn)=0

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5n 120u uic

* core current as the drop across R
let iramp = (v(vdd_ramp) - v(xramp.s2))
let izero = (v(vdd_full) - v(xzero.s2))

* source crosses 1.08 V at t0, just below so the slow corner's 1.08 V counts
* a core settled before t0 counts as 0 us
meas tran t0 when v(supply_ramp)=1.0799 rise=1
meas tran final_ramp avg iramp from=110u to=120u
meas tran final_zero avg izero from=110u to=120u
let band_ramp = 0.01*final_ramp
let band_zero = 0.01*final_zero
let err_ramp = abs(iramp - final_ramp) - band_ramp
let err_zero = abs(izero - final_zero) - band_zero
meas tran t_ramp when err_ramp=0 fall=last
meas tran t_zero when err_zero=0 fall=last
let settle_ramp_us = max((t_ramp - t0)*1e6, 0)
let settle_zero_us = t_zero*1e6
let settle_us = max(settle_ramp_us, settle_zero_us)

meas tran isu_ramp avg i(vsu1) from=110u to=120u
meas tran isu_zero avg i(vsu2) from=110u to=120u
* VTEMP within 0.11 mV of its final value, 0.1 C at 1.1 mV/C
meas tran vt_final_ramp avg v(vtemp_ramp) from=110u to=120u
meas tran vt_final_zero avg v(vtemp_zero) from=110u to=120u
let vt_err_ramp = abs(v(vtemp_ramp) - vt_final_ramp) - 0.11e-3
let vt_err_zero = abs(v(vtemp_zero) - vt_final_zero) - 0.11e-3
meas tran t_vt_ramp when vt_err_ramp=0 fall=last
meas tran t_vt_zero when vt_err_zero=0 fall=last
let vtemp_settle_us = max((t_vt_ramp - t0)*1e6, t_vt_zero*1e6)

let idle_current_na = max(abs(isu_ramp), abs(isu_zero))*1e9

echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_zero_us = $&settle_zero_us"
echo "settle_us = $&settle_us"
echo "idle_current_na = $&idle_current_na"
echo "vtemp_settle_us = $&vtemp_settle_us"
.endc
.end

* ============================================================================
* line_top.inc   analog top, supplies and inputs of the line benches
* ============================================================================

.include $ROOT/spice/thermometer_analog.spice

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

Vsupply      supply      0 {vdd}
Rsupply      supply      vdd 1
Vsupply_d    supply_d    0 {vddd}
Rsupply_d    supply_d    vddd 1

Iref         iref        0 200n
Rref         iref        0 10G
Cref         iref        0 0.5p

* reset released at 2 us, fine range
Vreset       reset_src   0 PWL(0 {vddd} 2u {vddd} 2.001u 0)
Rreset       reset_src   reset_pin 2k
Cload_reset  reset_pin   0 2f
Rfast        fast_pin    0 2k

* awake, as while PD is low
Rpd          pd_pin      0 2k
Rstart       start_pin   0 2k

* channel 0 selected, the unused channels' lines on VSS
Xanalog vdd 0 vddd iref reset_pin fast_pin pd_pin pd_pin start_pin vddd 0 0 0 0 0 0 0 0 0
+       cmp_pin vtemp ramp thermometer_analog

* CMP into the logic's first flop
Xcmp_load    cmp_load    cmp_pin     vddd 0 sg13g2_inv_1
Ccmp_load    cmp_pin     0           5f

Btemper temper_node 0 V = temper

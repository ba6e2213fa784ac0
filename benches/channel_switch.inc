* ============================================================================
* channel_switch.inc   converter with two remote cores, for channel changes
* ============================================================================
* Included after bench_top.inc by channel_switch_up.sp and
* channel_switch_down.sp. Channel 1's core sits on a hotspot ground 30 mV
* below the converter's VSS, channel 2's 30 mV above, each behind 2 mm of
* Metal2 for its VSS, its VTEMP line and its ground-sense line. Channel 3
* is left unused and tied off, which is also the worst case for the off
* switches' leakage into the selected V_TEMP.

.include $ROOT/benches/remote_line.inc

* ----------------------------------------------------------------------------
* Remote cores
* ----------------------------------------------------------------------------

Vground1     ground1     0 -30m
Vground2     ground2     0 30m

Xremote1     vdd vddd 0 ground1 pd1 start1 vtemp1 vsns1 remote_channel
Xremote2     vdd vddd 0 ground2 pd2 start2 vtemp2 vsns2 remote_channel

* channel 3 unused, 1 Ohm ties
Rtie_vtemp3  vtemp3      0 1
Rtie_vsns3   vsns3       0 1

* ----------------------------------------------------------------------------
* Supplies at their corner values, a steady host sink
* ----------------------------------------------------------------------------

Vsupply      supply      0 {vdd}

* The analog rail's decoupling, as in pd_current. Without it both decks
* stopped at the fast corner with 'timestep too small' on vdd_pin, behind
* the 1 Ohm source, 3 to 4 us into the wake.
XW_decouple  vdd         0 cparasitic c=1p
Vsupply_d    supply_d    0 {vddd}
Iref         iref        0 200n
Vclock       clock_src   0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)
Vrange       range_src   0 0

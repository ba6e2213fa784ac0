* ============================================================================
* channel_zero.inc   channel 0 alone, unused remote channels tied off
* ============================================================================
* Included after bench_top.inc by the benches of the locked rows. CH is held
* at 0, and the three remote channels are tied as the datasheet asks of an
* unused one: VTEMPk and VSNSk on VSS. A line at 0 V is also the worst case
* for the off switches' leakage into the selected V_TEMP.

Vch1         ch1_src     0 0
Vch0         ch0_src     0 0

* 1 Ohm ties, a short wire each
Rtie_vtemp1  vtemp1      0 1
Rtie_vtemp2  vtemp2      0 1
Rtie_vtemp3  vtemp3      0 1
Rtie_vsns1   vsns1       0 1
Rtie_vsns2   vsns2       0 1
Rtie_vsns3   vsns3       0 1

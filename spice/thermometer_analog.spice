* ============================================================================
* thermometer_analog.spice   analog top with logic crossing cells
* ============================================================================
* Every net between the logic (VDDD) and the analog blocks (VDD) passes a
* kit sg13g2_buf_1 or sg13g2_inv_1 on transistors, powered from VDDD, or
* both where a block takes both senses. Wire loads are the kit's
* cparasitic, estimated from the planned floorplan.

.subckt thermometer_analog VDD VSS VDDD IREF RAMP_RST RAMP_FAST PD PD0 START0 SEL0 SEL1 SEL2 SEL3 VTEMP1 VTEMP2 VTEMP3 VSNS1 VSNS2 VSNS3 CMP VTEMP RAMP

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------

* Core 0 sits in the converter's macro: its V_TEMP is VTEMP0 of the mux
* and its ground sense VSNS0 is the local VSS. Start-up supply joined to
* VDD here; the startup bench reads it apart.
Xcore     VDD VDD VSS VTEMP pd0_drive awake0_drive start_drive start_drive_n ptat_core

Xmux      VDD VSS sel0_drive sel1_drive sel2_drive sel3_drive
+         sel0_drive_n sel1_drive_n sel2_drive_n sel3_drive_n
+         VTEMP VTEMP1 VTEMP2 VTEMP3 VSS VSNS1 VSNS2 VSNS3 vtemp_sel ground_sel sense_mux

Xramp     VDD VSS ground_sel IREF reset_drive reset_drive_n fast_drive RAMP VBP ramp_gen
Xcompare  VDD VSS vtemp_sel RAMP VBP awake_drive compare_out comparator

* ----------------------------------------------------------------------------
* Crossing cells, VDDD domain
* ----------------------------------------------------------------------------

Xbuf_reset    reset_drive   RAMP_RST    VDDD VSS sg13g2_buf_1
Xinv_reset    reset_drive_n RAMP_RST    VDDD VSS sg13g2_inv_1
Xbuf_fast     fast_drive    RAMP_FAST   VDDD VSS sg13g2_buf_1

* converter's sleep
Xinv_pd       awake_drive   PD          VDDD VSS sg13g2_inv_1

* core 0's sleep and wake
Xbuf_pd0      pd0_drive     PD0         VDDD VSS sg13g2_buf_1
Xinv_pd0      awake0_drive  PD0         VDDD VSS sg13g2_inv_1
Xbuf_start    start_drive   START0      VDDD VSS sg13g2_buf_1
Xinv_start    start_drive_n START0      VDDD VSS sg13g2_inv_1

* channel select
Xbuf_sel0     sel0_drive    SEL0        VDDD VSS sg13g2_buf_1
Xinv_sel0     sel0_drive_n  SEL0        VDDD VSS sg13g2_inv_1
Xbuf_sel1     sel1_drive    SEL1        VDDD VSS sg13g2_buf_1
Xinv_sel1     sel1_drive_n  SEL1        VDDD VSS sg13g2_inv_1
Xbuf_sel2     sel2_drive    SEL2        VDDD VSS sg13g2_buf_1
Xinv_sel2     sel2_drive_n  SEL2        VDDD VSS sg13g2_inv_1
Xbuf_sel3     sel3_drive    SEL3        VDDD VSS sg13g2_buf_1
Xinv_sel3     sel3_drive_n  SEL3        VDDD VSS sg13g2_inv_1

Xbuf_compare  CMP           compare_out VDDD VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Xroutes   RAMP VTEMP VBP reset_drive fast_drive compare_out VSS analog_routes

Xmux_routes vtemp_sel ground_sel VSS mux_routes

* sleep and wake lines, routed beside RAMP_RST
XW_reset_n    reset_drive_n VSS cparasitic c=10f
XW_pd0        pd0_drive     VSS cparasitic c=10f
XW_awake0     awake0_drive  VSS cparasitic c=10f
XW_awake      awake_drive   VSS cparasitic c=10f
XW_start      start_drive   VSS cparasitic c=10f
XW_start_n    start_drive_n VSS cparasitic c=10f

* select lines, cells beside the mux
XW_sel0       sel0_drive    VSS cparasitic c=3f
XW_sel0_n     sel0_drive_n  VSS cparasitic c=3f
XW_sel1       sel1_drive    VSS cparasitic c=3f
XW_sel1_n     sel1_drive_n  VSS cparasitic c=3f
XW_sel2       sel2_drive    VSS cparasitic c=3f
XW_sel2_n     sel2_drive_n  VSS cparasitic c=3f
XW_sel3       sel3_drive    VSS cparasitic c=3f
XW_sel3_n     sel3_drive_n  VSS cparasitic c=3f

.ends thermometer_analog

* ============================================================================
* Routes between the blocks, shared with the benches that place them apart
* ============================================================================

.subckt analog_routes RAMP VTEMP VBP RESET FAST COMPARE VSS
XW_ramp     RAMP        VSS cparasitic c=20f         ; ramp cap to comparator
XW_vtemp    VTEMP       VSS cparasitic c=15f         ; core to mux or comparator
XW_vbp      VBP         VSS cparasitic c=15f
XW_reset    RESET       VSS cparasitic c=10f
XW_fast     FAST        VSS cparasitic c=10f
XW_compare  COMPARE     VSS cparasitic c=5f
.ends analog_routes

* ============================================================================
* Routes of the sense mux, shared with the benches that place it apart
* ============================================================================

.subckt mux_routes VTEMP_SEL GND_SEL VSS
XW_vtemp_sel  VTEMP_SEL   VSS cparasitic c=10f       ; mux to comparator
XW_ground_sel GND_SEL     VSS cparasitic c=15f       ; mux to the ramp plates
.ends mux_routes

* ============================================================================
* Comparator input device, the core's load in the core benches
* ============================================================================

.subckt comparator_input VDD VTEMP
Xinput      VDD VTEMP VDD VDD sg13_lv_pmos w=10u l=1u   ; as XINPUT_P, drain on VDD
.ends comparator_input

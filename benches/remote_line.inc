* ============================================================================
* remote_line.inc   2 mm Metal2 line and a remote core
* ============================================================================
* Benches of the remote channels include this file. The line's resistors
* are the kit's Rparasitic, with aluminium's 3.53e-3/K. Their sheet
* resistance follows the deck's resistor corner: the kit's rppd sheet of
* 234, 260 and 286 Ohm/sq stands for magic's Metal2 variants of 73, 88 and
* 103 mOhm/sq, since the decks read no Metal2 corner of their own.

* ============================================================================
* Metal2 line, 2000 um of 0.2 um, five RC sections
* ============================================================================

* Per micrometre of line, area and fringe from the kit's magic extraction
* rules, the shields from the kit's typical ITF stack (Metal2 0.49 um thick,
* 0.21 um apart, er 4.1: 85 aF/um as parallel plates, with fringe about 100):
*   area to ground          0.2 um at 18.2 aF/um2        3.6 aF
*   fringe, two edges       34.8 aF/um each             69.6 aF
*   shields at 0.21 um      about 100 aF/um each       200.0 aF
* which is 273 aF/um, 546 fF for the line, 109 fF a section. Every share
* returns to REF, the net of the shields and of the planes above and below.

.subckt metal2_line A B REF
.param sheet_ohm = {0.088 + 0.015*(rsh_rppd - 260)/26}
.param section_ohm = {sheet_ohm*10000/5}

XC_A     A        REF     cparasitic c=54.6f
XR_1     A        node_1  Rparasitic r={section_ohm}
XC_1     node_1   REF     cparasitic c=109.3f
XR_2     node_1   node_2  Rparasitic r={section_ohm}
XC_2     node_2   REF     cparasitic c=109.3f
XR_3     node_2   node_3  Rparasitic r={section_ohm}
XC_3     node_3   REF     cparasitic c=109.3f
XR_4     node_3   node_4  Rparasitic r={section_ohm}
XC_4     node_4   REF     cparasitic c=109.3f
XR_5     node_4   B       Rparasitic r={section_ohm}
XC_B     B        REF     cparasitic c=54.6f
.ends metal2_line

* ============================================================================
* Metal2 line with a switching net coupled along it
* ============================================================================

* metal2_line with COUPLING, in all, spread over its nodes to AGGRESSOR

.subckt metal2_line_coupled A B REF AGGRESSOR
.param coupling = 10f
.param sheet_ohm = {0.088 + 0.015*(rsh_rppd - 260)/26}
.param section_ohm = {sheet_ohm*10000/5}

XC_A     A        REF     cparasitic c=54.6f
XK_A     A        AGGRESSOR cparasitic c={coupling/10}
XR_1     A        node_1  Rparasitic r={section_ohm}
XC_1     node_1   REF     cparasitic c=109.3f
XK_1     node_1   AGGRESSOR cparasitic c={coupling/5}
XR_2     node_1   node_2  Rparasitic r={section_ohm}
XC_2     node_2   REF     cparasitic c=109.3f
XK_2     node_2   AGGRESSOR cparasitic c={coupling/5}
XR_3     node_2   node_3  Rparasitic r={section_ohm}
XC_3     node_3   REF     cparasitic c=109.3f
XK_3     node_3   AGGRESSOR cparasitic c={coupling/5}
XR_4     node_3   node_4  Rparasitic r={section_ohm}
XC_4     node_4   REF     cparasitic c=109.3f
XK_4     node_4   AGGRESSOR cparasitic c={coupling/5}
XR_5     node_4   B       Rparasitic r={section_ohm}
XC_B     B        REF     cparasitic c=54.6f
XK_B     B        AGGRESSOR cparasitic c={coupling/10}
.ends metal2_line_coupled

* ============================================================================
* Remote core with its lines to the converter
* ============================================================================

* OFFSET_P is the bench's ground source, -30 to +30 mV from VSS_CONV. The
* core's VSS is fed from it through one line; its V_TEMP runs to the
* converter between shields on that VSS, and its VSS pin returns as the
* ground sense. PD and START cross in kit cells at the core, on VDDD and
* the core's own VSS.

.subckt remote_channel VDD VDDD VSS_CONV OFFSET_P PD START VTEMP_END VSNS_END

Xsupply_line  OFFSET_P   core_vss   VSS_CONV metal2_line
Xvtemp_line   core_vtemp VTEMP_END  core_vss metal2_line
Xsense_line   core_vss   VSNS_END   VSS_CONV metal2_line

Xcore         VDD VDD core_vss core_vtemp pd_drive awake_drive start_drive start_drive_n ptat_core

* ----------------------------------------------------------------------------
* Crossing cells at the core
* ----------------------------------------------------------------------------

Xbuf_pd       pd_drive      PD     VDDD core_vss sg13g2_buf_1
Xinv_pd       awake_drive   PD     VDDD core_vss sg13g2_inv_1
Xbuf_start    start_drive   START  VDDD core_vss sg13g2_buf_1
Xinv_start    start_drive_n START  VDDD core_vss sg13g2_inv_1

* as the lines of core 0 in the analog top
XW_pd         pd_drive      core_vss cparasitic c=10f
XW_awake      awake_drive   core_vss cparasitic c=10f
XW_start      start_drive   core_vss cparasitic c=10f
XW_start_n    start_drive_n core_vss cparasitic c=10f

.ends remote_channel

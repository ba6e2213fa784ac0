* ============================================================================
* ptat_core.spice   MOS PTAT core, start-up and VTEMP output
* ============================================================================
* Junction areas and perimeters are left at 0 so the kit's MOS models compute
* them from w and ng. Wire loads are the kit's cparasitic, estimated from the
* planned floorplan.

.subckt ptat_core VDD VDDSU VSS VTEMP

* ----------------------------------------------------------------------------
* PMOS pair, unit sg13_lv_pmos w=2.5u l=2u, each bulk on its own source
* ----------------------------------------------------------------------------
* W/L 1.25 puts MP1 near an inversion coefficient of 1 and MP2 in weak
* inversion. Wider units (W/L 10) left more n_sf curvature after the
* two-point trim and dropped V_SG to 0.17 V at ff 125 C.

XMP1   a    a    VDD  VDD  sg13_lv_pmos w=2.5u l=2u     ; the diode, 1 unit
XMP2a  p2   a    s2   s2   sg13_lv_pmos w=2.5u l=2u     ; N = 8 units
XMP2b  p2   a    s2   s2   sg13_lv_pmos w=2.5u l=2u
XMP2c  p2   a    s2   s2   sg13_lv_pmos w=2.5u l=2u
XMP2d  p2   a    s2   s2   sg13_lv_pmos w=2.5u l=2u
XMP2e  p2   a    s2   s2   sg13_lv_pmos w=2.5u l=2u
XMP2f  p2   a    s2   s2   sg13_lv_pmos w=2.5u l=2u
XMP2g  p2   a    s2   s2   sg13_lv_pmos w=2.5u l=2u
XMP2h  p2   a    s2   s2   sg13_lv_pmos w=2.5u l=2u

* ----------------------------------------------------------------------------
* MP2 cascode, 8 units like MP2
* ----------------------------------------------------------------------------
* Its gate sits one diode pair below VDD (replica below), and at equal current
* an 8-unit cascode drops exactly V_SG(MP1) - I*R less than a 1-unit one. So
* MP2's drain lands at VDD - I*R - V_SG(MP1) and V_SD(MP2) equals V_SD(MP1).

XMPC2a b    vcp  p2   p2   sg13_lv_pmos w=2.5u l=2u
XMPC2b b    vcp  p2   p2   sg13_lv_pmos w=2.5u l=2u
XMPC2c b    vcp  p2   p2   sg13_lv_pmos w=2.5u l=2u
XMPC2d b    vcp  p2   p2   sg13_lv_pmos w=2.5u l=2u
XMPC2e b    vcp  p2   p2   sg13_lv_pmos w=2.5u l=2u
XMPC2f b    vcp  p2   p2   sg13_lv_pmos w=2.5u l=2u
XMPC2g b    vcp  p2   p2   sg13_lv_pmos w=2.5u l=2u
XMPC2h b    vcp  p2   p2   sg13_lv_pmos w=2.5u l=2u

* ----------------------------------------------------------------------------
* NMOS mirror, unit sg13_lv_nmos w=1u l=20u
* ----------------------------------------------------------------------------
* W/L 0.05 holds V_GS at 0.32 V or more at ff 125 C, above 4 Vt. Longer
* units (w=4u l=80u) halved MN1's line error against MN2, but their gate
* area slowed the loop's settling from 4 us to 16 us, so L stays at 20 um.

XMN2   b    b    VSS  VSS  sg13_lv_nmos w=1u l=20u      ; diode, V_DS = V_GS
XMN1   n1   b    VSS  VSS  sg13_lv_nmos w=1u l=20u
XMNC1  a    vcn  n1   VSS  sg13_lv_nmos w=1u l=20u      ; holds V_DS(MN1) at V_GS

* ----------------------------------------------------------------------------
* Core resistor R, 10 rppd units of w=1u l=105u
* ----------------------------------------------------------------------------
* One unit is about 27 kOhm at 27 C. R and the rppd part of R_L share the
* unit so the sheet and its temperature coefficient cancel in R_L/R.

XR1    VDD  r1   VSS  rppd w=1u l=105u
XR2    r1   r2   VSS  rppd w=1u l=105u
XR3    r2   r3   VSS  rppd w=1u l=105u
XR4    r3   r4   VSS  rppd w=1u l=105u
XR5    r4   r5   VSS  rppd w=1u l=105u
XR6    r5   r6   VSS  rppd w=1u l=105u
XR7    r6   r7   VSS  rppd w=1u l=105u
XR8    r7   r8   VSS  rppd w=1u l=105u
XR9    r8   r9   VSS  rppd w=1u l=105u
XR10   r9   s2   VSS  rppd w=1u l=105u

* ----------------------------------------------------------------------------
* Cascode bias replicas
* ----------------------------------------------------------------------------
* vcp: two stacked diodes from VDD at the current density of a pair unit,
* so the cascodes see exactly one V_SG of headroom. The replica runs at I/4
* on quarter-width devices to keep vcp's charging current and area small. vcn: two stacked mirror units from VSS, so MNC1's
* source sits at V_GS(MN2).

XMPR1  pr   pr   VDD  VDD  sg13_lv_pmos w=2.5u l=8u
XMPR2  vcp  vcp  pr   pr   sg13_lv_pmos w=2.5u l=8u
XMNR   vcp  b    VSS  VSS  sg13_lv_nmos w=1u l=80u      ; replica sink, I/4

XMPN   vcn  a    VDD  VDD  sg13_lv_pmos w=10u l=8u      ; replica source, I
XMNN2  vcn  vcn  nr   VSS  sg13_lv_nmos w=1u l=20u
XMNN1  nr   nr   VSS  VSS  sg13_lv_nmos w=1u l=20u

* ----------------------------------------------------------------------------
* Output copy into R_L
* ----------------------------------------------------------------------------
* MPCO's gate is vcp and its size that of one unit, so MPO's drain sits at
* the diode voltage and the copy is 1:1 with V_SD matched to MP1.

XMPO   po   a    VDD  VDD  sg13_lv_pmos w=2.5u l=2u
XMPCO  VTEMP vcp po   po   sg13_lv_pmos w=2.5u l=2u

* R_L: 35 units of the core resistor and an rhigh segment of 167 kOhm,
* about 15 % of R_L at 27 C. rhigh runs at -2300 ppm/K against rppd's small
* positive coefficient, so R_L/R falls with temperature and cancels most of
* the upward bend of n_sf. The split came from core_dc runs at tt, slow and
* fast, for the least worst residual after a 0 and 85 C trim. It leaves
* VTEMP about 1 mV under its nominal 0.362 V at 27 C, which takes up the
* comparator delay at tt.

XRL1   VTEMP l1   VSS  rppd w=1u l=105u
XRL2   l1   l2   VSS  rppd w=1u l=105u
XRL3   l2   l3   VSS  rppd w=1u l=105u
XRL4   l3   l4   VSS  rppd w=1u l=105u
XRL5   l4   l5   VSS  rppd w=1u l=105u
XRL6   l5   l6   VSS  rppd w=1u l=105u
XRL7   l6   l7   VSS  rppd w=1u l=105u
XRL8   l7   l8   VSS  rppd w=1u l=105u
XRL9   l8   l9   VSS  rppd w=1u l=105u
XRL10  l9   l10  VSS  rppd w=1u l=105u
XRL11  l10  l11  VSS  rppd w=1u l=105u
XRL12  l11  l12  VSS  rppd w=1u l=105u
XRL13  l12  l13  VSS  rppd w=1u l=105u
XRL14  l13  l14  VSS  rppd w=1u l=105u
XRL15  l14  l15  VSS  rppd w=1u l=105u
XRL16  l15  l16  VSS  rppd w=1u l=105u
XRL17  l16  l17  VSS  rppd w=1u l=105u
XRL18  l17  l18  VSS  rppd w=1u l=105u
XRL19  l18  l19  VSS  rppd w=1u l=105u
XRL20  l19  l20  VSS  rppd w=1u l=105u
XRL21  l20  l21  VSS  rppd w=1u l=105u
XRL22  l21  l22  VSS  rppd w=1u l=105u
XRL23  l22  l23  VSS  rppd w=1u l=105u
XRL24  l23  l24  VSS  rppd w=1u l=105u
XRL25  l24  l25  VSS  rppd w=1u l=105u
XRL26  l25  l26  VSS  rppd w=1u l=105u
XRL27  l26  l27  VSS  rppd w=1u l=105u
XRL28  l27  l28  VSS  rppd w=1u l=105u
XRL29  l28  l29  VSS  rppd w=1u l=105u
XRL30  l29  l30  VSS  rppd w=1u l=105u
XRL31  l30  l31  VSS  rppd w=1u l=105u
XRL32  l31  l32  VSS  rppd w=1u l=105u
XRL33  l32  l33  VSS  rppd w=1u l=105u
XRL34  l33  l34  VSS  rppd w=1u l=105u
XRL35  l34  lh   VSS  rppd w=1u l=105u
XRLH   lh   VSS  VSS  rhigh w=1u l=113u                  ; curvature segment

* VTEMP filter, 2 pF
* R_L times 2 pF is about 2.2 us. It narrows the noise bandwidth of the
* core at VTEMP to about 110 kHz and takes the comparator's kickback.
XCF    VTEMP VSS cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* Start-up on its own supply VDDSU
* ----------------------------------------------------------------------------
* MS1 senses the cascode bias vcn. With the loop running it holds x at VSS, so
* MS3 is off and MS2 (off, gate on VDDSU) leaks only picoamperes. With the
* loop dead, MS2's leakage wins and x rises, or x follows VDDSU up through
* CS at power-up. MS3 then pulls the PMOS gate a down and MS4 pulls vcp
* down, because vcp comes from a replica fed by the loop itself and would
* otherwise hold MPC2 off. All four are hv devices because an off lv NMOS
* leaks about 4 nA at ff 125 C.

XMS1   x    vcn  VSS  VSS    sg13_hv_nmos w=1u l=0.5u   ; sense on vcn
XMS2   x    VDDSU VDDSU VDDSU sg13_hv_pmos w=4u l=0.5u  ; leakage pull-up
XMS3   a    x    VSS  VSS    sg13_hv_nmos w=0.3u l=2u   ; kick the PMOS gates
XMS4   vcp  x    VSS  VSS    sg13_hv_nmos w=0.3u l=2u   ; open the cascodes
XCS    x    VDDSU cap_cmim w=4u l=4u                    ; power-up coupling

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

XWA    a     VSS cparasitic c=8f                        ; gate line over 18 units
XWB    b     VSS cparasitic c=4f
XWV    vcp   VSS cparasitic c=4f
XWT    VTEMP VSS cparasitic c=10f                       ; to R_L head and filter

.ends ptat_core

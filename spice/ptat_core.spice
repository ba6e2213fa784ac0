* ============================================================================
* ptat_core.spice   MOS PTAT core, start-up and VTEMP output
* ============================================================================
* Junction areas and perimeters are left at 0 so the kit's MOS models compute
* them from w and ng. The core is drawn (layout/ptat_core.py), and its wiring
* comes from the extracted layout, so no estimated wire load is carried here.

.subckt ptat_core VDD VDDSU VSS VTEMP PD AWAKE START START_N

* ----------------------------------------------------------------------------
* PMOS pair, unit sg13_lv_pmos w=48u l=5.6u ng=4, bulks on own sources
* ----------------------------------------------------------------------------
* The unit has 269 um2 of gate, 54 times the first cut's, because flicker
* noise of MP1 reaches VTEMP multiplied by R_L/R. W/L 8.6 at 2.25 uA keeps
* the first cut's inversion level (MP1 near an inversion coefficient of 1,
* MP2 in weak inversion), so n_sf and its curvature stay as they were.

XMP1   a    a    VDD  VDD  sg13_lv_pmos w=48u l=5.6u ng=4   ; the diode, 1 unit
XMP2a  p2   a    s2   s2   sg13_lv_pmos w=48u l=5.6u ng=4
XMP2b  p2   a    s2   s2   sg13_lv_pmos w=48u l=5.6u ng=4
XMP2c  p2   a    s2   s2   sg13_lv_pmos w=48u l=5.6u ng=4
XMP2d  p2   a    s2   s2   sg13_lv_pmos w=48u l=5.6u ng=4
XMP2e  p2   a    s2   s2   sg13_lv_pmos w=48u l=5.6u ng=4
XMP2f  p2   a    s2   s2   sg13_lv_pmos w=48u l=5.6u ng=4
XMP2g  p2   a    s2   s2   sg13_lv_pmos w=48u l=5.6u ng=4
XMP2h  p2   a    s2   s2   sg13_lv_pmos w=48u l=5.6u ng=4

* ----------------------------------------------------------------------------
* MP2 cascode, 8 half-width units
* ----------------------------------------------------------------------------
* Its gate vcp sits two replica diodes below VDD. Half-width units at the
* pair's length leave V_SD(MP2) 31 mV under V_SD(MP1) at tt (48 mV at the
* slow corner, 13 mV at the fast corner). Cascodes at half length matched
* better at 27 C but drifted by 65 mV at 125 C, which bent the transfer.

XMPC2a b    vcp  p2   p2   sg13_lv_pmos w=24u l=5.6u ng=2
XMPC2b b    vcp  p2   p2   sg13_lv_pmos w=24u l=5.6u ng=2
XMPC2c b    vcp  p2   p2   sg13_lv_pmos w=24u l=5.6u ng=2
XMPC2d b    vcp  p2   p2   sg13_lv_pmos w=24u l=5.6u ng=2
XMPC2e b    vcp  p2   p2   sg13_lv_pmos w=24u l=5.6u ng=2
XMPC2f b    vcp  p2   p2   sg13_lv_pmos w=24u l=5.6u ng=2
XMPC2g b    vcp  p2   p2   sg13_lv_pmos w=24u l=5.6u ng=2
XMPC2h b    vcp  p2   p2   sg13_lv_pmos w=24u l=5.6u ng=2

* ----------------------------------------------------------------------------
* NMOS mirror, unit sg13_lv_nmos w=9.5u l=28u
* ----------------------------------------------------------------------------
* W/L 0.34 at 2.25 uA is the first cut's V_GS (0.35 V at tt, 0.37 V at ff
* 125 C, above 4 Vt). 266 um2 each keeps their flicker share at an eighth
* of VTEMP's. MNC1 at 20 um is shorter than the mirror: at 28 um its gate
* slowed vcn and the start-up released before the loop held.

XMN2   b    b    VSS  VSS  sg13_lv_nmos w=9.5u  l=28u   ; diode, V_DS = V_GS
XMN1   n1   b    VSS  VSS  sg13_lv_nmos w=9.5u  l=28u
XMNC1  a    vcn  n1   VSS  sg13_lv_nmos w=6.75u l=20u   ; holds V_DS(MN1) at V_GS

* ----------------------------------------------------------------------------
* Core resistor R, 10 rppd units of w=2u l=30u
* ----------------------------------------------------------------------------
* One unit is about 3.9 kOhm at 27 C, so R is about 39 kOhm and the loop
* runs at 2.25 uA at tt. R and the rppd part of R_L share the unit so the
* sheet and its temperature coefficient cancel in R_L/R.

XR1     VDD   r1   VSS  rppd  w=2u l=30u
XR2     r1    r2   VSS  rppd  w=2u l=30u
XR3     r2    r3   VSS  rppd  w=2u l=30u
XR4     r3    r4   VSS  rppd  w=2u l=30u
XR5     r4    r5   VSS  rppd  w=2u l=30u
XR6     r5    r6   VSS  rppd  w=2u l=30u
XR7     r6    r7   VSS  rppd  w=2u l=30u
XR8     r7    r8   VSS  rppd  w=2u l=30u
XR9     r8    r9   VSS  rppd  w=2u l=30u
XR10    r9    s2   VSS  rppd  w=2u l=30u

* ----------------------------------------------------------------------------
* Cascode bias replicas
* ----------------------------------------------------------------------------
* vcp: two stacked diodes from VDD at I/4. vcn: two stacked NMOS from VSS
* fed by a PMOS copy of I, so MNC1's source sits near V_GS(MN2).
*
* MPN's drain sits only 0.24 V below VDD at 1.08 V, and every change of its
* current reaches MN1's drain through vcn, twice the moderately inverted
* V_GS. MN1's current follows its drain by about 0.014 %/mV, and V_TEMP
* follows MN1 about 1.5 times over. MPN is therefore a whole pair unit: at
* l=2.8u its current rose 1.6 % for a supply step from 1.08 to 1.32 V at
* ss and 125 C, which moved vcn by 5.0 mV and V_TEMP by 0.215 %; at l=5.6u
* it rises 1.1 %, 3.7 mV and 0.192 % (core_line scratch runs).

XMPR1  pr   pr   VDD  VDD  sg13_lv_pmos w=8.5u  l=5.6u ng=2
XMPR2  vcp  vcp  pr   pr   sg13_lv_pmos w=8.5u  l=5.6u ng=2
XMNR   vcp  b    VSS  VSS  sg13_lv_nmos w=1.7u  l=20u   ; replica sink, I/4

XMPN   vcn  a    VDD  VDD  sg13_lv_pmos w=48u   l=5.6u ng=4  ; replica source, I
XMNN2  vcn  vcn  nr   VSS  sg13_lv_nmos w=6.75u l=20u   ; copy of MNC1
XMNN1  nr   nr   VSS  VSS  sg13_lv_nmos w=9.5u  l=28u   ; copy of MN2

* ----------------------------------------------------------------------------
* Output copy into R_L
* ----------------------------------------------------------------------------
* MPO is one pair unit, so the copy is 1:1. Its flicker noise reaches
* VTEMP unmultiplied, a sixth of VTEMP's flicker power at tt.

XMPO   po   a    VDD  VDD  sg13_lv_pmos w=48u l=5.6u ng=4
XMPCO  VTEMP vcp po   po   sg13_lv_pmos w=24u l=5.6u ng=2

* R_L: 33 units of the core resistor and an rhigh segment of about
* 28 kOhm, 18 % of R_L at 27 C. rhigh runs at -2300 ppm/K against rppd's
* small positive coefficient, so R_L/R falls with temperature and cancels
* most of the upward bend of n_sf. Count and length came from core_dc runs
* at tt, slow and fast: VTEMP at 27 C within 1 mV of the nominal 0.362 V
* and the least worst residual after a 0 and 85 C trim.

XRL1    VTEMP l1   VSS  rppd  w=2u l=30u
XRL2    l1    l2   VSS  rppd  w=2u l=30u
XRL3    l2    l3   VSS  rppd  w=2u l=30u
XRL4    l3    l4   VSS  rppd  w=2u l=30u
XRL5    l4    l5   VSS  rppd  w=2u l=30u
XRL6    l5    l6   VSS  rppd  w=2u l=30u
XRL7    l6    l7   VSS  rppd  w=2u l=30u
XRL8    l7    l8   VSS  rppd  w=2u l=30u
XRL9    l8    l9   VSS  rppd  w=2u l=30u
XRL10   l9    l10  VSS  rppd  w=2u l=30u
XRL11   l10   l11  VSS  rppd  w=2u l=30u
XRL12   l11   l12  VSS  rppd  w=2u l=30u
XRL13   l12   l13  VSS  rppd  w=2u l=30u
XRL14   l13   l14  VSS  rppd  w=2u l=30u
XRL15   l14   l15  VSS  rppd  w=2u l=30u
XRL16   l15   l16  VSS  rppd  w=2u l=30u
XRL17   l16   l17  VSS  rppd  w=2u l=30u
XRL18   l17   l18  VSS  rppd  w=2u l=30u
XRL19   l18   l19  VSS  rppd  w=2u l=30u
XRL20   l19   l20  VSS  rppd  w=2u l=30u
XRL21   l20   l21  VSS  rppd  w=2u l=30u
XRL22   l21   l22  VSS  rppd  w=2u l=30u
XRL23   l22   l23  VSS  rppd  w=2u l=30u
XRL24   l23   l24  VSS  rppd  w=2u l=30u
XRL25   l24   l25  VSS  rppd  w=2u l=30u
XRL26   l25   l26  VSS  rppd  w=2u l=30u
XRL27   l26   l27  VSS  rppd  w=2u l=30u
XRL28   l27   l28  VSS  rppd  w=2u l=30u
XRL29   l28   l29  VSS  rppd  w=2u l=30u
XRL30   l29   l30  VSS  rppd  w=2u l=30u
XRL31   l30   l31  VSS  rppd  w=2u l=30u
XRL32   l31   l32  VSS  rppd  w=2u l=30u
XRL33   l32   lh   VSS  rppd  w=2u l=30u
XRLH   lh    VSS  VSS  rhigh w=2u l=41u                 ; curvature segment

* VTEMP filter, 50 pF in four plates
* The white noise of a reading at VTEMP integrates to about
* 3.4 q VTEMP / C whatever the current or R_L, so C sets it. R_L times
* 50 pF is about 7.9 us, which sets the wait from power-up to a good code.
* The plates are drawn above the core's devices.
XCFA   VTEMP VSS cap_cmim w=91.3u l=91.3u
XCFB   VTEMP VSS cap_cmim w=91.3u l=91.3u
XCFC   VTEMP VSS cap_cmim w=91.3u l=91.3u
XCFD   VTEMP VSS cap_cmim w=91.3u l=91.3u

* ----------------------------------------------------------------------------
* Start-up on its own supply VDDSU
* ----------------------------------------------------------------------------
* x follows VDD up through CS at power-up, and again when VDD alone
* browns out and returns with VDDSU steady. With VDDSU steady and the loop
* dead, vcn sits at VSS and the MS2 stack pulls x up. MS3 then pulls the
* PMOS gate a down and MS4 pulls vcp down, because vcp comes from a replica
* fed by the loop itself. MS1 senses the NMOS mirror gate b, which rises
* only once current flows through the whole loop. A sense on vcn released
* the kick within 0.3 us at the slow corner, because the kick itself raises
* vcn, and the loop fell back. While the loop runs the stack still carries
* a little from VDDSU, most at ff, 125 C and 1.32 V with passives at wcs,
* where vcn is lowest, so it is four devices deep.
* MS1 is a long lv device: it must not leak more than CS couples in at
* ff 125 C. MS2 to MS4 are hv, because an off lv device leaks about 4 nA
* at ff 125 C into the loop or from VDDSU.

XMS1   x    b     VSS   VSS   sg13_lv_nmos w=0.3u l=3u   ; sense on b
XMS2A  su1  vcn   VDDSU VDDSU sg13_hv_pmos w=0.3u l=30u  ; pull-up while vcn is low
XMS2B  su2  vcn   su1   VDDSU sg13_hv_pmos w=0.3u l=30u  ; four deep, 0.79 nA at ff wcs
XMS2C  su3  vcn   su2   VDDSU sg13_hv_pmos w=0.3u l=30u
XMS2D  x    vcn   su3   VDDSU sg13_hv_pmos w=0.3u l=30u
XMS3   a    x     VSS   VSS   sg13_hv_nmos w=1u   l=1u   ; kick the PMOS gates
XMS4   vcp  x     VSS   VSS   sg13_hv_nmos w=1u   l=1u   ; open the cascodes

* On VDD, not VDDSU: the two are one net in the analog top, and a brownout
* of VDD alone with VDDSU steady then kicks the loop as a power-up does.
XCS    x    VDD   cap_cmim w=20u l=20u                  ; power-up coupling

* ----------------------------------------------------------------------------
* Sleep, PD from VDDD on NMOS gates
* ----------------------------------------------------------------------------
* MPD_B holds the NMOS mirror gate at VSS, so no current flows in the loop,
* the copy or the replicas, and R_L drains VTEMP. MPD_X holds x low against
* the MS2 stack, which pulls hardest while vcn sits at VSS. All sleep
* switches are hv, so that off they leak pA into the loop at ff 125 C.

XMPD_B b    PD    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u  ; sinks the loop's 2.25 uA
XMPD_X x    PD    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u  ; against the stack

* With b alone held low, the leak of MN1 at ff 125 C let a sit 74 mV
* below VDD, and the 432 um of pair and copy then drew 0.35 uA asleep.
* MPD_A lifts a to VDD through a level shifter on VDD fed by PD and AWAKE,
* with no static path in either state.
XLP_N1 pd_n   PD    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u  ; inputs beat the pair
XLP_N2 pd_h   AWAKE VSS   VSS   sg13_hv_nmos w=1u   l=0.45u
XLP_P1 pd_n   pd_h  VDD   VDD   sg13_hv_pmos w=0.3u l=2u     ; weak cross-coupled pair
XLP_P2 pd_h   pd_n  VDD   VDD   sg13_hv_pmos w=0.3u l=2u
XMPD_A a      pd_n  VDD   VDD   sg13_hv_pmos w=0.3u l=0.45u  ; leaks pA into a awake

* ----------------------------------------------------------------------------
* Wake kick, START through a level shifter into VDDSU
* ----------------------------------------------------------------------------
* START and START_N from VDDD flip a cross-coupled pair on VDDSU, with no
* static path in either state. kick_n low turns MKICK on, which lifts the
* kick's own node xk, and MS3K and MS4K pull a and vcp down as MS3 and MS4
* do at power-up. MS5 overpowers MKICK once b has risen, so the kick ends
* when the loop runs, not when START falls; until then MKICK's current
* flows through MS5. MS5 conducts only while START is high: a wider MS1 in
* its place leaked enough at ff 125 C to drain the power-up kick on x.
* The wake kick has its own node so that its pulls on a and vcp can be
* weaker than the power-up kick's: with MS3 itself at 0.3 um and MS5 at
* 15 um the restart at the slow corner fell from 4.73 to 3.33 us, but the
* power-up at the fast corner rose from 2.77 to 4.74 us (restart and
* startup scratch runs, extracted core). MXK takes xk down at once when
* START falls, while MKICK stays on for the 0.1 us that the pair takes to
* flip back.

XLS_N1  kick_n START   VSS   VSS   sg13_hv_nmos w=1u    l=0.45u  ; inputs beat the pair
XLS_N2  kick_p START_N VSS   VSS   sg13_hv_nmos w=1u    l=0.45u
XLS_P1  kick_n kick_p  VDDSU VDDSU sg13_hv_pmos w=0.3u  l=0.45u  ; a third of the inputs' width
XLS_P2  kick_p kick_n  VDDSU VDDSU sg13_hv_pmos w=0.3u  l=0.45u
XMKICK  xk    kick_n   VDDSU VDDSU sg13_hv_pmos w=0.45u l=1u     ; xk up in 0.15 us at slow (restart scratch runs)
XMS5    xk    b        ks    VSS   sg13_lv_nmos w=4.5u  l=3u     ; lets go near b's final value (restart scratch runs)
XMS6    ks    START    VSS   VSS   sg13_hv_nmos w=3u    l=0.45u  ; only while START is high
XMS3K   a     xk       VSS   VSS   sg13_hv_nmos w=0.3u  l=1u     ; overshoot 1.7 times at slow (restart scratch runs)
XMS4K   vcp   xk       VSS   VSS   sg13_hv_nmos w=1u    l=1u     ; as MS4
XMXK    xk    START_N  VSS   VSS   sg13_hv_nmos w=1u    l=0.45u  ; holds xk low while START is low

.ends ptat_core

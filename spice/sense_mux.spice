* ============================================================================
* sense_mux.spice   channel switches for V_TEMP and the ground sense
* ============================================================================
* Junction areas are left at 0 so that the models compute them per finger.
* SELk and SELk_N come from kit cells on VDDD and reach NMOS gates only.

.subckt sense_mux VDD VSS SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N VTEMP0 VTEMP1 VTEMP2 VTEMP3 VSNS0 VSNS1 VSNS2 VSNS3 VTEMP_SEL GND_SEL

* ----------------------------------------------------------------------------
* V_TEMP switches, one T-switch a channel
* ----------------------------------------------------------------------------

* An off lv NMOS with its source on a line near 0 V leaks 8 nA/um into
* VTEMP_SEL at ff, 125 C, and an hv NMOS that passes 0.51 V at ss, -40 C
* from a 1.08 V gate does not exist: hv 1u/0.45u measured 1.2 GOhm there
* (mux_switch scratch runs). Each channel is therefore two lv switches in
* series, and an off channel's middle node is held on the guard, a copy of
* VTEMP_SEL. The inner switch then sees V_GS of -VTEMP_SEL or less whatever
* the line holds, and the line's leak runs into the guard.

* 1u/0.13u: about 170 kOhm for the pair at 0.51 V at ss, -40 C, some
* 17 ns with an estimated 0.1 pF of comparator gate and route. The three off inner switches
* move V_TEMP by 8 uV at 0.48 V and 33 uV at 0.25 V at ff, 125 C, against
* the comparator's input alone, with the other lines anywhere from -30 mV
* to 0.48 V; 2u/0.13u doubled it and l=0.26u quadrupled it (mux_dc
* scratch runs).
XOUTER_0     VTEMP0   SEL0     middle_0 VSS      sg13_lv_nmos w=1u   l=0.13u
XINNER_0     middle_0 SEL0     VTEMP_SEL VSS     sg13_lv_nmos w=1u   l=0.13u
XCLAMP_0     middle_0 SEL0_N   guard    VSS      sg13_lv_nmos w=0.3u l=0.13u   ; carries the outer leak, nA

XOUTER_1     VTEMP1   SEL1     middle_1 VSS      sg13_lv_nmos w=1u   l=0.13u
XINNER_1     middle_1 SEL1     VTEMP_SEL VSS     sg13_lv_nmos w=1u   l=0.13u
XCLAMP_1     middle_1 SEL1_N   guard    VSS      sg13_lv_nmos w=0.3u l=0.13u

XOUTER_2     VTEMP2   SEL2     middle_2 VSS      sg13_lv_nmos w=1u   l=0.13u
XINNER_2     middle_2 SEL2     VTEMP_SEL VSS     sg13_lv_nmos w=1u   l=0.13u
XCLAMP_2     middle_2 SEL2_N   guard    VSS      sg13_lv_nmos w=0.3u l=0.13u

XOUTER_3     VTEMP3   SEL3     middle_3 VSS      sg13_lv_nmos w=1u   l=0.13u
XINNER_3     middle_3 SEL3     VTEMP_SEL VSS     sg13_lv_nmos w=1u   l=0.13u
XCLAMP_3     middle_3 SEL3_N   guard    VSS      sg13_lv_nmos w=0.3u l=0.13u

* ----------------------------------------------------------------------------
* Guard, VTEMP_SEL copied through two followers
* ----------------------------------------------------------------------------

* A PMOS follower lifts VTEMP_SEL by its V_SG and an NMOS follower takes
* it back down, so the guard sits 27 to 70 mV above VTEMP_SEL at tt, slow
* and fast for 0.25 and 0.48 V. Above some 0.1 V the inner switch's leak
* no longer depends on the guard. The NMOS follower sources the outer
* switches' leak, up to 24 nA at ff, 125 C. VTEMP_SEL sees a gate only.

* l=80u: 34 to 79 nA in each leg, 77 to 189 nA in all at tt, slow and
* fast; l=20u drew 600 to 740 nA (mux_dc scratch runs)
XBIAS_UP     guard_up VSS      VDD      VDD      sg13_lv_pmos w=0.15u l=80u
XFOLLOW_UP   bias_n   VTEMP_SEL guard_up guard_up sg13_lv_pmos w=4u  l=1u      ; own well on its source
XBIAS_DIODE  bias_n   bias_n   VSS      VSS      sg13_lv_nmos w=1u   l=8u
XFOLLOW_DOWN VDD      guard_up guard    VSS      sg13_lv_nmos w=1u   l=1u
XBIAS_SINK   guard    bias_n   VSS      VSS      sg13_lv_nmos w=1u   l=8u       ; mirrors the up leg

* ----------------------------------------------------------------------------
* Ground-sense switches
* ----------------------------------------------------------------------------

* The ramp current, 100 nA fine and 400 nA fast, flows in the selected
* switch. hv 8u/0.45u in two fingers: 667 Ohm at 0 V and 754 Ohm at
* +30 mV at ss, -40 C with a 1.08 V gate; 6u/0.45u in one gave 978 and
* 1119 Ohm (mux_dc scratch runs). hv, because the off switches sit
* across up to 60 mV of ground difference, and an off lv 1u/0.13u at
* V_GS of 0 leaks 3.7 nA across 0.48 V at ff, 125 C against 0.06 nA for
* hv 1u/0.45u (mux_switch scratch runs).
XGROUND_0    VSNS0    SEL0     GND_SEL  VSS      sg13_hv_nmos w=8u   l=0.45u ng=2
XGROUND_1    VSNS1    SEL1     GND_SEL  VSS      sg13_hv_nmos w=8u   l=0.45u ng=2
XGROUND_2    VSNS2    SEL2     GND_SEL  VSS      sg13_hv_nmos w=8u   l=0.45u ng=2
XGROUND_3    VSNS3    SEL3     GND_SEL  VSS      sg13_hv_nmos w=8u   l=0.45u ng=2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* buses across the four channel cells, about 40 um each
XWIRE_SEL    VTEMP_SEL VSS     cparasitic c=6f
XWIRE_GROUND GND_SEL  VSS      cparasitic c=8f
XWIRE_GUARD  guard    VSS      cparasitic c=6f
XWIRE_MID_0  middle_0 VSS      cparasitic c=1f
XWIRE_MID_1  middle_1 VSS      cparasitic c=1f
XWIRE_MID_2  middle_2 VSS      cparasitic c=1f
XWIRE_MID_3  middle_3 VSS      cparasitic c=1f

.ends sense_mux

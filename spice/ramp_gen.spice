* ============================================================================
* ramp_gen.spice   ramp current mirror, reset switch and capacitor
* ============================================================================
*
* Junction areas are left at 0 so that the models compute them per finger.

.subckt ramp_gen VDD VSS GND_SEL IREF RST RST_N FAST RAMP VBP

* ----------------------------------------------------------------------------
* Input diode and cascode bias
* ----------------------------------------------------------------------------

* Mirror unit sg13_lv_pmos w=2u l=64u at 50 nA, gm/I about 9 at tt. The
* 1u/4u unit ran at gm/I 20 with 4 um2 of gate, and its flicker noise was
* 0.08 % of the ramp current. The long unit has 32 times the gate area and
* half the gm/I. Its V_SG is 0.13 V higher, which the cascode bias takes
* from the resistor string.
*
* Gate tunnelling of every lv gate on mirror_g flows into that node and is
* taken from the diode's share of IREF. The diode and the fine units still
* keep l=64u, since at w=1.25u l=40u the fine ramp's flicker at the fast
* corner rose from 0.023 to 0.038 C and the reading noise to 0.141 C
* (noise bench at fast on that size).
XDIODE       diode_s  mirror_g VDD      VDD      sg13_lv_pmos w=8u   l=64u  ng=4   ; 4 units at 200 nA

* hv cascode unit w=5u l=0.5u per 50 nA, the same density in every leg,
* so all mirror drains sit at one V_SD in either range
XDIODE_CASC  mirror_g IREF     diode_s  VDD      sg13_hv_pmos w=20u  l=0.5u ng=4

* IREF itself flows through this string, so the cascode gates (the IREF
* pin) sit I*R below the mirror gate. A mirror V_SD is then I*R less the
* hv-lv V_SG difference and never follows VDD. The IREF pin must stay at
* 0.1 V or above at ss, -40 C, which limits the mirror V_SD there.
XBIAS_RH     mirror_g bias_a   VSS      rhigh w=0.5u l=103u
XBIAS_RP1    bias_a   bias_b   VSS      rppd  w=0.5u l=633u
XBIAS_RP2    bias_b   bias_c   VSS      rppd  w=0.5u l=633u
XBIAS_RP3    bias_c   bias_d   VSS      rppd  w=0.5u l=633u
XBIAS_RP4    bias_d   IREF     VSS      rppd  w=0.5u l=633u

* ----------------------------------------------------------------------------
* Comparator bias VBP
* ----------------------------------------------------------------------------

* VBP keeps its meaning, the gate voltage that gives 50 nA in a
* sg13_lv_pmos w=1u l=4u. Four such units in series, each in its own well,
* carry 12.5 nA from a half leg of the mirror through a 2:1 NMOS mirror,
* at 37.5 nA of supply. VBP no longer touches the ramp mirror, so the
* comparator's output edge cannot kick the ramp through it.
*
* The half leg sets only VBP, so it has no share in the ramp's noise, and
* its 248 um2 of l=64u gate leaked into mirror_g. w=1u in series at l=33u
* and l=35u carries 25.7 to 26.6 nA from -40 to 125 C at tt, slow and
* fast, within 3.3 % of the 2u units; 1u units at 30u and 32u carried
* 28.6 nA at tt (fast_dc scratch runs).
XHALF_A      half_m   mirror_g VDD      VDD      sg13_lv_pmos w=1u   l=33u         ; two units in series, 25 nA
XHALF_B      half_c   mirror_g half_m   VDD      sg13_lv_pmos w=1u   l=35u
XHALF_CASC   half_d   IREF     half_c   VDD      sg13_hv_pmos w=2.5u l=0.5u        ; mirror V_SD as in the other legs
XSINK_IN     half_d   half_d   VSS      VSS      sg13_lv_nmos w=2u   l=128u ng=2   ; long against DIBL
XSINK_OUT    VBP      half_d   VSS      VSS      sg13_lv_nmos w=1u   l=128u

XVBP_A       vbp_a    VBP      VDD      VDD      sg13_lv_pmos w=1u   l=4u          ; comparator unit
XVBP_B       vbp_b    VBP      vbp_a    vbp_a     sg13_lv_pmos w=1u   l=4u
XVBP_C       vbp_c    VBP      vbp_b    vbp_b     sg13_lv_pmos w=1u   l=4u
XVBP_D       VBP      VBP      vbp_c    vbp_c     sg13_lv_pmos w=1u   l=4u

* ----------------------------------------------------------------------------
* Output units, cascodes and dump switches
* ----------------------------------------------------------------------------

XFINE        fine_s   mirror_g VDD      VDD      sg13_lv_pmos w=4u   l=64u  ng=2   ; 2 units, fine range

* The fast units run into their dump switch on the fine range, so they
* carry none of its noise, and they are short: at l=64u their 768 um2
* were 43 % of the lv gate on mirror_g, whose leakage the diode loses.
* With w=0.5u l=18u units the fast ramp current runs 1 to 13 % above the
* long units' from -40 to 125 C at tt, slow and fast (fast_dc scratch
* runs), so it is never slower than before; w=0.5u l=20u ran 5 % slow at
* the slow corner.
XFAST        fast_s   mirror_g VDD      VDD      sg13_lv_pmos w=3u   l=18u  ng=6   ; 6 more, fast range

* hv cascodes keep thin oxide and lv junctions off RAMP: an lv cascode
* drain there leaked 0.6 to 1.2 nA into the ramp at ff, 125 C, changing
* with the ramp voltage. Bulks on VDD keep well capacitance off the
* mirror drains, which swing at every reset.
XFINE_CASC   RAMP     IREF     fine_s   VDD      sg13_hv_pmos w=10u  l=0.5u ng=2
XFAST_CASC   RAMP     IREF     fast_s   VDD      sg13_hv_pmos w=30u  l=0.5u ng=6

* A dump switch turned on pulls its mirror drain down to its own V_SG,
* well below IREF + V_SG of the cascode, so the cascode is cut off and the
* whole leg current runs into VSS. Off, it sees V_SG = -0.2 V and leaks a
* few pA. No switch is in series with a cascode: a series switch left the
* cascode source floating, and its slow discharge reached the ramp.

* Asleep the logic holds RST high and FAST low, so all eight output units
* run into the dump switches. With IREF's 200 nA in the diode and the 37.5
* nA of the half leg the block draws 638 to 644 nA from VDD at tt, slow and
* fast (sleep_current scratch runs), and the shifters only leak. Nothing
* stops, so the mirror gate and VBP need not settle again at a wake.

* W/L about 4 per unit leaves the cascode 0.2 V short of turning on at
* ss, -40 C, where IREF is lowest
XFINE_DUMP   VSS      reset_bar fine_s  fine_s   sg13_hv_pmos w=4u   l=0.45u ng=2
XFAST_DUMP   VSS      fast_dump fast_s  fast_s   sg13_hv_pmos w=12u  l=0.45u ng=6

* ----------------------------------------------------------------------------
* Level shifters into VDD
* ----------------------------------------------------------------------------

* RST, RST_N and FAST come from VDDD and reach NMOS gates only, so that no
* VDD-referred PMOS has its gate on VDDD, which may be 0.24 V lower.

* reset_bar, a cross-coupled shifter with no static path in either state.
* The logic holds RST high all through sleep, where the always-on pull-up
* that this replaces drew 0.6 uA. reset_bar rises 6.0 ns after RST falls
* at tt (5.9 ns with the old pull-up, reset_edge scratch run); an l=8u
* pull-up, slowed by the gate of XSHIFT_HOLD, took 23 ns. reset_bar falls
* within 0.61 ns even at ss, -40 C with VDD 1.32 V and VDDD 1.08 V.
XSHIFT_DOWN  reset_bar RST      VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u   ; hv, off across VDD at ff, 125 C
XSHIFT_SET   reset_v  RST_N    VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u   ; as XSHIFT_DOWN
XSHIFT_UP    reset_bar reset_v VDD      VDD      sg13_lv_pmos w=0.15u l=4u     ; old rise time, loses to XSHIFT_DOWN
XSHIFT_HOLD  reset_v  reset_bar VDD     VDD      sg13_lv_pmos w=0.15u l=2u     ; small gate on reset_bar

* fast_bar: a quarter unit (l=16u) from VBP, drawn only in the fast range.
* FAST is low asleep, so the pull-up carries only the leakage of XFAST_DOWN.
XFAST_DOWN   fast_bar FAST     VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u
XFAST_UP     fast_bar VBP      VDD      VDD      sg13_lv_pmos w=1u   l=16u

* ----------------------------------------------------------------------------
* Switch gates, VDD logic
* ----------------------------------------------------------------------------

* minimum gates, they drive only hv switch gates

* fast_v = not fast_bar
XFAST_N      fast_v   fast_bar VSS      VSS      sg13_lv_nmos w=0.3u l=0.13u
XFAST_P      fast_v   fast_bar VDD      VDD      sg13_lv_pmos w=0.3u l=0.13u

* fast_ramp, low only in a fast ramp: not (fast_v and reset_bar)
XNAND_NA     fast_ramp fast_v  nand_m   VSS      sg13_lv_nmos w=0.3u l=0.13u
XNAND_NB     nand_m   reset_bar VSS     VSS      sg13_lv_nmos w=0.3u l=0.13u
XNAND_PA     fast_ramp fast_v  VDD      VDD      sg13_lv_pmos w=0.3u l=0.13u
XNAND_PB     fast_ramp reset_bar VDD    VDD      sg13_lv_pmos w=0.3u l=0.13u

* fast_dump = not fast_ramp
XDUMP_N      fast_dump fast_ramp VSS    VSS      sg13_lv_nmos w=0.3u l=0.13u
XDUMP_P      fast_dump fast_ramp VDD    VDD      sg13_lv_pmos w=0.3u l=0.13u

* ----------------------------------------------------------------------------
* Reset switch
* ----------------------------------------------------------------------------

* 3u/1u: about 5.2 kOhm at ss, -40 C with a 1.08 V gate, so that it clears
* the four plates from VDD to 0.1 mV in 1.35 us (1.50 us with VDD at
* 1.32 V) within the 1.6 us reset; 1.5u/1u took 2.2 to 2.5 us. l=1u leaks
* a third as much per width as l=0.45u: 35 pA at ff, 125 C with the ramp
* at 0.45 V (reset_switch scratch runs). Every hv drain on RAMP leaks
* about 1.3 pA/um more at the bottom of the ramp than at the top, so it
* stays no wider. It lies across the capacitor, RAMP to GND_SEL, so that
* the plates discharge in a local loop, not through the sense mux and the
* line of a remote channel.
XRESET       RAMP     RST      GND_SEL  VSS      sg13_hv_nmos w=3u   l=1u

* The switch releases its channel charge as it turns off, about half of it
* onto the plates, and that charge grows with the gate's swing, VDDD. The
* dummy, half as wide, with drain and source on RAMP and its gate on RST_N,
* takes the same charge back as it turns on. Raising VDDD from 1.08 to
* 1.32 V at ss and 125 C delayed the fine crossing by 13.6 ns without it
* and by 5.1 ns with it (ramp start scratch runs).
XRESET_DUMMY RAMP     RST_N    RAMP     VSS      sg13_hv_nmos w=1.5u l=1u

* ----------------------------------------------------------------------------
* Ramp capacitor
* ----------------------------------------------------------------------------

* four plates of 52.00 um, 16.3 pF for the two fine units (100 nA) that
* the ramp's white noise asked for; with the comparator input and routes
* the fine ramp reaches 0.618 V at full count at tt (ramp_start).
* The bottom plates sit on GND_SEL, the selected core's ground, so that the
* ramp follows that ground from the release to the crossing.
XRAMP_CAP_A  RAMP     GND_SEL  cap_cmim w=52.00u l=52.00u
XRAMP_CAP_B  RAMP     GND_SEL  cap_cmim w=52.00u l=52.00u
XRAMP_CAP_C  RAMP     GND_SEL  cap_cmim w=52.00u l=52.00u
XRAMP_CAP_D  RAMP     GND_SEL  cap_cmim w=52.00u l=52.00u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* gate rows across the mirror and cascodes, about 30 um each
XWIRE_VBP    VBP      VSS      cparasitic c=4f
XWIRE_IREF   IREF     VSS      cparasitic c=6f
XWIRE_RESET  reset_bar VSS     cparasitic c=2f
XWIRE_SET    reset_v  VSS      cparasitic c=1f
XWIRE_RAMP   RAMP     VSS      cparasitic c=5f

* the plates' Metal5 side over the substrate, 10816 um2 at 7.1 aF/um2
* and 832 um of edge at 27.5 aF/um in the kit's extraction rules
XWIRE_PLATE  GND_SEL  VSS      cparasitic c=100f

.ends ramp_gen

.. ===========================================================================
.. design_review.rst   findings against the plan and their cover
.. ===========================================================================

=============
Design review
=============

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below was shown with a failing case. The figures of the cover
columns come from the runs named in the README (section 1) and in the
design notes, on the extracted core, unless a figure names another run. The table gives the case,
its severity, the fix now in the design and the bench or run that covers it.
Severity is high where a row of the specification fails without the fix and
medium where only margin is lost. A state of open means that the covering
bench or model does not exist yet or that the row is not met, and the item
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - R1
     - Unbalanced loop drains in the PTAT core raise n_eff to about 1.45,
       which reads 35 C high at 27 C and leaves 5.7 C after trim.
     - high
     - MP2's drain held by an 8-unit cascode from a replica bias (vcp), MN1's
       drain by a cascode from a second replica (vcn). R_L/R set from the
       built core's DC sweep (core_dc).
     - conversion, reading_error_c 1.69 C at tt, and model_error,
       trimmed_error_c 1.49 to 1.67 C at the three corners, met.
   * - R2
     - A plain or singly cascoded core moves its current by 0.45 to 8 % for
       a supply step of 0.24 V.
     - high
     - All loop drains cascoded, cascode gates referred to VDD (PMOS) and
       to VSS (NMOS), NMOS mirror L of 20 um.
     - core_dc (core-only line at every corner, design notes section 4) and
       line (shift_c 0.61 to 0.70 C at the three corners), met. The core
       alone takes 0.18 to 0.21 % against its 0.06 % share (finding C1).
   * - R3
     - A VDD-referred PMOS gate driven from VDDD leaks 0.28 uA when VDD is
       1.32 V and VDDD 1.08 V.
     - high
     - RAMP_RST, its inverse and RAMP_FAST drive NMOS gates only in
       ramp_gen, and AWAKE drives only the comparator's two hv foot
       switches. reset_bar comes from a cross-coupled shifter into VDD
       with no static path in either state; fast_bar's pull-up carries
       only leakage while RAMP_FAST is low. PD, AWAKE, START and START_N
       reach the core through hv NMOS gates and two level shifters.
     - line, with VDD stepped and VDDD held at the corner's value, met at
       every corner. The crossing of VDD 1.32 V with VDDD 1.08 V was run
       once on ramp_gen alone at ff and 125 C (design notes section 2).
       The shifter's edges were run at the crossed supplies (reset_edge
       scratch runs, design notes section 2.12).
   * - R4
     - A lv reset switch and fast-range units gated off at V_SG = 0 leak
       about 2.5 nA at ff and 125 C, 6 to 8 C after trim.
     - high
     - sg13_hv_nmos reset switch (w=3u l=1u, 35 pA off at ff and 125 C
       with the ramp at 0.45 V, scratch run). The fast-range units always run and are steered into the
       dump leg by an hv switch outside a fast ramp, because a series
       switch left their cascodes floating (design notes section 2.3).
     - fine_span at the fast corner, and model_error, which takes the
       ramp's slope at seven temperatures, met. Planted fault
       reset_switch_lv (an lv reset switch) fails trimmed_error at the
       fast corner.
   * - R5
     - Start-up with lv off devices leaks 2.2 to 2.8 nA and cannot be read
       apart from the core.
     - high
     - hv start-up devices on their own supply pin VDDSU.
     - startup at every corner, from a 10 us supply ramp and from the
       loop's zero state, met. Planted fault startup_lv_pullup.
   * - R6
     - The curvature of n_sf alone leaves up to 2.9 C after the two-point
       trim.
     - high
     - rhigh segment of about 16 % of R_L, sized from core_dc at three
       corners.
     - core_dc residual at every corner and fine_span codes at seven
       temperatures, 0.32 to 0.50 C after the trim (design notes
       section 7.2), and model_error (trimmed_error at every corner and
       over ten mismatch samples, design notes section 12.4), met.
   * - R7
     - The ramp starts from I times R_on of the reset switch, 1.65 fast
       codes that vary with corner.
     - medium
     - Output current steered into a dump leg while RAMP_RST is high.
     - ramp_start, start_mv 0.003 to 0.51 mV at the three corners (design
       notes section 2.6). model_error and model_fit take the start value
       from a ramp_gen transient with a real reset release, met.
   * - R8
     - The trimmed-error budget left out quantisation at the trim points.
     - medium
     - Budget rewritten, sensitivity near 1.9 codes/C.
     - fine_span, least sensitivity 1.68 codes/C at the fast corner (design
       notes section 7.3), and model_error, which counts the quantisation
       of the reading and of the averaged trim codes, met.
   * - R9
     - Untrimmed offsets at tt all push the code upward.
     - medium
     - cap_cmim sized for 0.620 V at full count, count started two clocks
       after the release, R_L/R from whole units.
     - conversion, reading_error_c 1.69 C at tt, met.
   * - R10
     - The supply figure cannot see the logic, which runs in d_cosim.
     - medium
     - The conversion bench's post runs the synthesised gate netlist on the
       kit's transistors through one short conversion and adds the logic's
       share to supply_ua (design notes section 7.6).
     - conversion, supply_ua 25.54 uA at tt, 10.71 uA of it the logic,
       met in the CI run of commit 8aac9ad (23.98 and 8.69 uA before the
       power-down's flops and clock gate).

2 Second review of the plan
===========================

Three further cases were found by reading the plan. Each was checked with
the shortest run that shows it, and the table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - S1
     - Thermal noise at VTEMP is missing from the error budget. Transient
       runs are silent, so every row passes while single readings scatter.
     - high
     - cap_cmim filter at VTEMP, 2 pF at first and 50 pF after finding V1.
       The noise of VTEMP is estimated from .noise in core_dc, and the
       noise of a whole reading by the noise bench.
     - core_dc noise_c_rms at every corner (design notes section 5), and
       model_error, which carries the noise bench's estimate into
       trimmed_error (design notes section 12.2), met.
   * - S2
     - RAMP_RST low while idle lets the ramp charge to VDD, so the first
       conversion after a long idle starts from a charged capacitor.
     - high
     - RAMP_RST is high whenever no ramp runs, in reset and while ENABLE
       is low.
     - logic_sim (RAMP_RST checked high on every clock in reset and while
       ENABLE is low) and ramp_start (16-clock reset of a ramp charged to
       VDD, floor below 1 uV at the three corners with make blocks), met.
   * - S3
     - The host cannot tell which range a VALID code belongs to when RANGE
       changes during a conversion.
     - medium
     - ENABLE low aborts the conversion at the next clock without VALID.
       RANGE is registered at the start of the reset phase and may change
       only while ENABLE is low.
     - logic_sim (aborts, range changed in the ramp and in the reset
       phase), met. The rules are in the datasheet, section 3.

3 Review of the first cut
=========================

The first cut was read as netlists, benches and waveforms at the three
corners, and its CI run was repeated on a clean clone. The table gives each
finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - V1
     - VTEMP alone carries 0.48 to 0.58 C rms of noise from 1 Hz, mostly
       flicker of MP1 and of the output device, and the ramp and the
       comparator add noise that no run estimated. At 3 sigma this alone
       exceeds the 2.5 C of the trimmed-error row.
     - high
     - Noise bench for the whole reading. Pair unit of 269 um2 at 2.25 uA,
       NMOS mirror of 266 um2, VTEMP filter of 50 pF, ramp mirror unit of
       128 um2 with a doubled fine current and ramp plate, comparator pair
       of 10 um2 on a 4 uA tail (design notes sections 1.8, 2.8 to 2.10,
       3.5, 3.9 and 5).
     - noise, reading_noise_c 0.118, 0.104 and 0.137 C and
       flicker_noise_c 0.071, 0.066 and 0.076 C at tt, slow and fast, met.
       model_error carries them into trimmed_error, three sigma 0.67 to
       0.80 C.
   * - V2
     - The untrimmed spread is 17.8 fine codes sigma at tt, from the
       comparator's offset and the core's pair.
     - medium
     - The areas of V1. The comparator's offset fell from 4.7 to 1.45 mV
       sigma.
     - conversion, untrimmed_spread 6.22 codes sigma at tt over 12
       samples (reported, design notes sections 7.4 and 7.5).
   * - V3
     - The resize changes the architecture of the core.
     - process
     - A fresh review of the sizing plan (section 5).
     - This document, section 5.
   * - V4
     - The first codes after power-up and in continuous mode are not
       checked. The filter, the comparator's bias and the comparator's
       kick on VTEMP set when a code is good.
     - medium
     - powerup bench: both supplies on a 10 us ramp, ENABLE 80 us after VDD
       passes 1.08 V, three fine conversions in continuous mode. The
       startup bench prints vtemp_settle_us.
     - powerup, code_spread 0 at tt, slow and fast, met.
   * - V5
     - The crossing runs were made from a hand-edited deck.
     - medium
     - make crossings runs the shortest benches at four crossed corners of
       benches/crossings.toml, outside CI.
     - make crossings, results in the design notes, section 8. Its run
       found the idle current at fast_wcs over its limit, and the pull-up
       stack was deepened (design notes section 8.1); the benches'
       operating point and fine-code reading were mended (sections 6.5
       and 6.6).
   * - V6
     - benches/ramp_start.sp copies the analog top's route loads.
     - low
     - The route loads are the subcircuit analog_routes in
       spice/thermometer_analog.spice, which the top and ramp_start both
       place.
     - ramp_start, met at tt.

4 Review of the noise and trim change
=====================================

The change of the plan that brought in the noise budget, the core current
and the trim procedure was reviewed by one fresh reviewer against the
budgets. The plan carries the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - N1
     - With 1/f noise and no floor, a reading a year after trim differs
       from the trim readings by far more than a 1 Hz floor counts, which
       takes the error to 2.7 to 3.0 C.
     - high
     - The model counts ten years of flicker wander between trim and
       reading. The flicker share of a reading is held to 0.1 C from 1 Hz.
     - noise, flicker_noise_c at most 0.076 C, and model_error, which
       counts ten years of wander (design notes section 12.2), met.
   * - N2
     - The white noise at VTEMP is set by the filter, q V_TEMP / (2 C_f)
       for the output device alone, whatever the area or current.
     - high
     - C_f of 50 pF (the loop adds about twice the output device's share,
       design notes section 5). The power-up bench covers the slower
       VTEMP.
     - noise, vtemp_white_c 0.057 to 0.078 C; powerup, met.
   * - N3
     - The ramp mirror's flicker (0.08 to 0.10 % of its current) and its
       ratio mismatch were left out.
     - high
     - Mirror unit w=2u l=64u at gm/I of about 9, fine current doubled.
     - noise, ramp_flicker_c 0.016 to 0.023 C and ramp_white_c 0.046 to
       0.067 C, met. The ratio's share of the spread is in the design notes
       (section 7.4).
   * - N4
     - Quantisation at 1.68 codes/C, trim quantisation and leakage seen
       less at 85 C than at 125 C were short in the budget.
     - medium
     - The budget uses 1.68 codes/C, keeps a trim-quantisation line and
       takes 0.3 C of leakage.
     - model_error, trimmed_error_c 1.49 to 1.67 C at the three corners
       and 1.43 to 1.55 C over ten mismatch samples, met.
   * - N5
     - The blocks table held the core to 0.2 to 0.5 uA a branch, too
       little for the gate areas that the flicker share needs.
     - medium
     - Branch current set by the settling with the larger gates: 2.25 uA
       at tt, 9.5 uA for the core.
     - startup, core_settling 1.55 to 3.10 us over ten mismatch samples
       at each corner on the extracted core; conversion, supply_current
       15.3 uA at tt, met.

5 Review of the resized core
============================

The resized core (sizes of design notes sections 1.8 to 1.11), the resized
ramp mirror and the comparator's input pair were reviewed by one fresh
reviewer, who was given only the specification, the plan and the sizing
plan, and who hunted faults against the budgets of headroom, settling,
noise, matching and current. Severity is high where a row of the
specification or a rule of the datasheet fails without the fix, medium
where a budget of the plan is exceeded and the margin rests on another
block, and low where only margin is lost. The table gives each finding
with its case and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - C1
     - At the fast corner the core alone moved VTEMP by 0.22 % for VDD
       stepped from 1.08 to 1.32 V, against the 0.06 % share of the
       plan's line budget.
     - high
     - Three attempts (design notes section 4) either slowed the settling
       past 5 us or moved the figure little. The replica source MPN, a
       whole pair unit, takes it to 0.20 % (R-G). The ramp's own supply
       coefficient partly offsets the core's.
     - line, shift_c 0.61, 0.64 and 0.70 C at tt, slow and fast on the
       extracted core, and supply_shift_mismatch (six samples at tt), met.
       The margin is recorded in design notes sections 4 and 19.
   * - C2
     - A loop that stops with both supplies up, or whose VDDSU is up
       before VDD rises, restarts only through the leakage of the off
       start-up pull-up.
     - high
     - MS2 is a stack of four hv PMOS from VDDSU to x, gated by vcn, so
       that a dead loop pulls x up (design notes sections 1.12 and 8.1).
     - startup, whose second core now sleeps and wakes with no START:
       restart_us 50 us at tt and 27 us at fast on the extracted core; at
       slow the pull-up alone takes longer than the run (215 us in a
       scratch run of the earlier bench). A brownout of VDD, which takes
       VDDSU with it in the analog top, couples x up through CS on VDD:
       restart_time_brownout 1.85 to 3.53 us (restart). The idle current
       of VDDSU stays at most 0.56 nA over ten
       samples at fast and 0.99 nA at the fast_wcs crossing (design notes
       13.9).
   * - C3
     - VTEMP takes 52 to 71 us to settle within 0.1 C after the supply,
       through R_L and the 50 pF filter, while core_settling reads the
       core's current after 1.7 to 3.0 us.
     - medium
     - The datasheet's power-up wait of 80 us after VDD reaches 1.08 V.
       core_settling stays the specification's row on the core current.
     - startup, vtemp_settle_us; powerup, code_spread 0 at tt,
       slow and fast, met.
   * - C4
     - At the slow corner the IREF pin sits at 0.11 V, so a host sink
       that needs more compliance starves the ramp.
     - medium
     - The datasheet requires the host's sink to work down to 0.1 V
       (section 2, design notes section 2.7).
     - Datasheet rule. ramp_start prints the ramp generator's current
       with the host's sink at each corner.
   * - C5
     - The drains of MP1 and MP2 differ by 31 to 48 mV, against the 10 mV
       of the plan, which adds curvature.
     - low
     - The rhigh segment was sized on the built core, which carries the
       offset (design notes sections 1.10 and 1.11).
     - core_dc residual 0.74, 0.83 and 0.91 C after the two-point trim, and
       fine_span 0.32, 0.50 and 0.45 C, at tt, slow and fast.
   * - C6
     - The reset switch (w=3u l=1u) leaks about 35 pA onto the ramp at ff
       and 125 C.
     - low
     - The fine current was doubled to 100 nA for noise, which halves
       the leakage's share.
     - fine_span at the fast corner, on the extracted core.
   * - C7
     - At the slow corner the comparator's bias is only 82 % settled 80 us
       after the supply, at the datasheet's first conversion.
     - low
     - The comparator's isolation resistor, which set that time
       constant, is removed, since VBP no longer feeds the ramp mirror
       (design notes section 3.4).
     - powerup, code_spread 0 at tt, slow and fast.
   * - C8
     - The comparator's offset figure (1.45 mV sigma) was measured with
       the 30-unit tail, before the tail grew to 80 units.
     - low
     - The untrimmed spread of the whole circuit is taken from the
       conversion bench with the 80-unit tail.
     - conversion, untrimmed_spread 6.22 codes sigma at tt
       (12 samples).

6 Review of the power-down and wake
===================================

Section 9.1 of the plan, the power-down and wake, and section 9.3, the
drawn blocks and the smaller core, were reviewed once by one fresh reviewer
against the built netlists, the logic and the kit's model cards and
library, before any of it was built. Nothing was simulated in that review.
Severity is as in section 5. The table gives each finding with the fix now
in the design and the run that covers it; figures come from signoff sim
runs of the named bench on the extracted core, the other blocks on their
schematics, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - P1
     - Asleep with CLK at 10 MHz and IREF stopped, the ramp held in reset
       draws about 0.6 uA through reset_bar's always-on pull-up, and two
       synchroniser flops, the clock gate and the clock net about
       0.7 uA: about 1.3 uA at tt against a 1 uA row.
     - high
     - reset_bar comes from a cross-coupled shifter with no static path
       (design notes 2.12), the comparator sleeps through two hv foot
       switches (3.10), the core's loop, copy and start-up stop (13.2).
       Only the PD synchroniser, the clock gate and its enable run on the
       free clock, and the flow builds no tree on it (11.7). The row is
       2 uA with IREF running and counted, and the CLK-stopped figure is
       printed.
     - pd_current, gate netlist on transistors: 1.26 uA at tt (0.73 uA
       analog, 0.53 uA logic; 0.71 uA with CLK stopped) and 1.09 uA at
       slow, met. At the fast
       corner 6.54 uA, of which the logic's cells leak 4.3 uA with CLK
       stopped; open, listed in signoff/pending (design notes 13.7).
   * - P2
     - A one-clock START on the PMOS gate line cannot restart the core:
       asleep b is low, vcp floats near VDD and cuts off the cascodes,
       and the restart falls back on the leak path (215 us at slow).
     - high
     - START reaches the start-up node x through a level shifter into
       VDDSU, so that MS3 and MS4 pull a and vcp, and the kick ends when
       its own sense MS5 sees b rise (design notes 13.3 and 13.4).
     - restart, restart_start_us 4.12, 4.82 and 3.77 us at tt, slow and
       fast against 5 us, met. Planted fault start_unconnected (the
       shifter's input off START) fails restart_time: 45.7 us at tt
       (signoff sim restart on a patched copy).
   * - P3
     - Opening R_L's foot while asleep loses the held V_TEMP at wake, by
       about 45 mV, and at ff and 125 C leakage moves a held value by a
       code in about 1 ms.
     - high
     - V_TEMP is not held: the filter stays on V_TEMP, R_L drains it
       asleep, and the 37 us wake with the ramp's first 42 us let it
       settle from 0 V before the first crossing (design notes 13.1).
     - wake, code_spread 0 after 1 ms and after 100 ms asleep at tt,
       slow and fast (codes 601, 525 and 709), wake_time 37.0 us,
       met.
   * - P4
     - With IREF stopped asleep, a 40 us wake cannot give a good first
       code at the slow corner: 200 nA slews about 15 pF of mirror gate
       for about 30 us, then settles with about 8 us time constants.
     - high
     - IREF and the ramp's bias legs run asleep and count in pd_current;
       the wake rows run that way. The datasheet states the longer wake
       of a host that stops IREF (section 3.4), and the 80 us wait after
       power-up stays.
     - wake with --at iref_asleep=0 at the slow corner, outside CI:
       IREF restarted as PD falls gives a first code of 524 against the
       steady 525; restarted 60 us before, 525, the datasheet's rule.
       The wake rows, with IREF running, are met at every corner.
   * - P5
     - An hv PMOS gate over a well at VSS, planned beneath the filter
       plates, is depleted at V_TEMP's 0.2 to 0.48 V: about 2 fF/um2
       with 15 % bias dependence, against 4.5 assumed.
     - high
     - Not built in this step; the filter keeps its four cmim plates.
       The kit's hv varactor, close to accumulation at V_TEMP, is the
       candidate, sized from its least value of 4.07 fF/um2 of gate
       (2.55 fF/um2 of its NWell cell) at ss and 125 C.
     - capacitance (benches/capacitance.toml, outside CI, kit models):
       hv PMOS 1.89 to 2.02 fF/um2 at its least with a 14.7 to 17.3 %
       swing at tt, slow and fast, confirming the estimate (design notes
       13.6). Open for the smaller core.
   * - Note
     - If the clock gate closes on the edge that PD is synchronised on,
       the abort gets no clock edge and the sequencer resumes the
       abandoned count on wake.
     - high
     - PD seen after its synchroniser aborts the sequence on that edge,
       and the gate closes before the next one, from pd_analog and the
       synchronised PD.
     - logic_sim: PD rising in every phase, short PD pulses, PD with
       ENABLE on one clock, and a check inside the design that the
       sequencer is idle on every clock asleep, 0 failures. A scratch
       mutation closing the gate on the abort edge was caught.

7 Review of remote sensing and the power-down's repairs
=======================================================

Section 9.2 of the plan, remote sensing with four cores on one converter,
was reviewed once by one fresh reviewer against the whole plan, the built
netlists, the logic, the benches' run times and the kit's model cards,
before any of it was built. Nothing was simulated in that review. The
review of the power-down as built added the repairs R-A to R-F, and a
supply run over the temperature range added R-G. Severity
is as in section 5. The table gives each finding with the fix now in the
design and the run that covers it. Figures come from signoff sim runs of
the named bench on the extracted core with the other blocks on their
schematics, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - M1
     - A remote channel whose VSS is +30 mV at the release and +27 mV at
       the crossing: with the ramp capacitor's bottom plate on the
       converter's VSS the ramp keeps the +30 mV while V_TEMP follows its
       own ground, 3 mV, 5 codes, 2.5 C.
     - high
     - The ramp capacitor's bottom plates and its reset switch sit on
       GND_SEL, which the sense mux takes from the selected core's
       ground-sense line VSNSk (design notes 15.5).
     - ground_shift, -30 and +30 mV and a 30 mV step after the release:
       0.220, 0.230 and 0.314 C at tt, slow and fast against 0.5 C, the
       step alone 0.010 to 0.027 C, met. Planted fault plate_on_vss (the
       plates back on the converter's VSS) fails it by 25.9 to 27.2 C.
   * - M2
     - At ff and 125 C three off lv switches leak about 1 nA each into the
       selected core's 157 kOhm, 0.39 C, most when another line sits near
       0 V; a row that only moves the other lines would read nothing with
       a T-switch's middle node at VSS.
     - high
     - A T-switch of two lv NMOS a channel, the off channel's middle node
       held on a guard that follows VTEMP_SEL through two followers, never
       on VSS; hv ground-sense switches. The model's block runs read the
       ramp and the comparator through the mux, with the other lines at
       VSS (design notes 15.1).
     - mux_leakage_shift, absolute against the core wired straight, the
       other lines at -30 mV, 0.2 V and 0.48 V: 0.039, 0.045 and 0.037 C
       against 0.25 C, met.
   * - M3
     - A minimum-width Metal2 line beside a digital net couples about
       0.1 pF a millimetre; one 1.2 V edge puts 2.4 mV on the 50 pF
       plates, and RC sections to ground hide it.
     - high
     - VTEMPk between shields on its core's VSS with ground above and
       below, modelled as 273 aF/um to that VSS (benches/remote_line.inc);
       the datasheet's largest coupling from a switching net, 10 fF in
       all along the line (datasheet, section 3.5).
     - coupling_shift, a 10 MHz kit inverter on VDDD through 10 fF spread
       along the selected line, against none: 0.016, 0.014 and 0.010 C
       against 0.25 C, met.
   * - M4
     - Two wakes and four fine conversions a corner in one sequential
       bench cost about 22 CPU-minutes on one extracted core, more with
       three, on top of a CI run of about 25 minutes.
     - high
     - Each direction of a channel change is its own bench of one wake
       and two conversions from an operating point with every core
       settled and the new core's plates preset to 0 V; the remote supply
       is an analog-only run with the logic's share from the gate netlist
       in its post; the crossing-time rows run on the analog blocks
       alone; every remote bench solves with KLU (design notes 15.8).
     - channel_switch_up and channel_switch_down at tt, slow and fast,
       code_spread 0 at each (README, section 1); the first 8 us of
       channel_switch_up took 58 s with KLU against 503 s with SPARSE.
   * - M5
     - A host reads CH 1, raises PD, sets CH 2 and lowers PD: registered
       only at a conversion's start, CH wakes core 1 first and then core
       2, 82 us to the release. ENABLE low during a wake kept the
       registered CH and released the next conversion on a core never
       settled.
     - medium
     - CH is also registered when PD falls and when ENABLE rises; a settled
       flag for the registered core, cleared by PD, by a change of CH and
       by ENABLE falling in a channel change's wake (design notes 14.5 and
       14.6).
     - logic_sim: CH changing in every phase, while asleep, with PD and
       during a wake, and a scan of four channels, 0 failures;
       channel_switch_down, CH changed while asleep, one wake:
       wake_time_channel 37.05 us at tt and slow against 40 us.
   * - R-A
     - With TERM unset, as in CI's clean environment, Yosys's ABC pass
       hangs whenever TMPDIR is long; the flow put TMPDIR in the signoff
       run folder, about 70 characters deep, and a clean-clone CI run
       ended SIGNOFF FAIL after 32 min 49 s.
     - high
     - The flow script gives every make step and both timing sessions a
       fresh TMPDIR under /tmp of 18 characters, removed after the run
       even on a failure; the bounds and the single rerun stay (design
       notes 14.1).
     - Unit test TemporaryFolderTest (a work folder over 200 characters
       deep, TMPDIR at most 30 characters and removed after); make synth
       and signoff sim logic_flow in an env -i environment without TERM,
       both with reruns = 0; logic_flow in the clean-clone CI run.
   * - R-B
     - The clean-clone CI run took 219.6 CPU-minutes (user) on 8 cores,
       so it could not end under 27 minutes, before any remote bench.
     - medium
     - Each run prints its own CPU time (benches/cpu_time.py); KLU in the
       transient decks of the whole circuit, the line and restart benches
       and the remote benches; the conversion and powerup decks halt
       three clocks after their last VALID (design notes 18.1 to 18.4).
       The sweeps' deck went back to SPARSE, where KLU found no operating
       point at -25 C at tt (design notes 17.5).
     - The clean-clone CI run of commit 7a3307b took 49 min 36 s with the
       remote benches (309 CPU-minutes, user), so the aim of 30 minutes is
       missed; the table of README section 3 gives each bench's CPU time.
   * - R-C
     - restart_time had no mismatch row, and ten samples at the slow
       corner gave 4.83 us against 5 us.
     - medium
     - The wake kick has its own node xk with weaker pulls on a and vcp
       and a hold from START_N, so the kick no longer drives the loop into
       an overshoot (design notes 18.5); row restart_time_mismatch.
     - restart, restart_time 3.28, 3.31 and 3.29 us; restart_time_mismatch
       worst 3.28, 3.54 and 3.29 us at tt, slow and fast, met.
   * - R-D
     - The wake rows covered the fine range only; the first fast code
       after a 100 us sleep read one code high at the fast process corner.
     - medium
     - The wake bench ends with a 100 us sleep on the fast range, and the
       row wake_fast_code_spread judges its first code. The first fast
       ramp after a wake runs about 0.3 % slow while the ramp mirror's
       gate settles from the long reset; not mended (design notes 18.6).
     - wake, wake_fast_code_spread 0, 1 and 0 codes at tt, slow and fast
       against 1 code, met at its limit at slow.
   * - R-E
     - Asleep after a fast conversion RAMP_FAST stayed high, while
       ramp_gen expects FAST low asleep.
     - low
     - The sleep branch of the logic clears ramp_fast (design notes 14.2).
     - logic_sim checks RAMP_FAST low asleep and through the wake over
       four sleeps from the fast range; the check fails on the RTL before.
   * - R-F
     - pd_current read its window 2 to 3 us after power-up, while the
       sleeping nodes still drift.
     - low
     - The bench also prints the analog and logic shares after 20 ms
       asleep, from a second transient of ten clocks and long steps
       (design notes 18.7).
     - pd_current prints them at every corner, no row: the analog share
       settles to 0.65, 0.65 and 0.93 uA at tt, slow and fast (signoff
       sim runs before the sense mux, design notes 18.7).
   * - R-G
     - VDD and VDDD stepped together at ss, 125 C moved the fine crossing
       1.06 C.
     - high
     - MPN a whole pair unit; half-width dummy reset switch (design notes
       19).
     - supply_shift_range 0.73, 0.92 and 0.74 C at tt, slow, fast, met.

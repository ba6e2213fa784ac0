.. ===========================================================================
.. design_notes.rst   design failures met and their fixes
.. ===========================================================================

============
Design notes
============

Each note records a design that failed in simulation, its cause and the fix
now in the circuit. Figures name the run that made them. Runs marked as
scratch were made on the schematic while sizing, or on copies of a bench's
deck, and their decks were not kept. Figures in sections 1 to 6 are from
schematics with estimated wire loads unless they say otherwise. Sections 7,
8, 10 and 12 come from runs with the drawn core extracted, with the ramp
generator and the comparator on their schematics, and section 12 from the
model on such runs. Section 11 comes from the OpenROAD flow of the control
logic, where scratch runs changed settings on make's command line or ran
copies of the timing script, and were not kept, and from the logic bench.
Section 13 comes from runs of the sleep and wake benches with the core
extracted, and from scratch runs on the schematic while the kick was sized.

1 PTAT core
===========

1.1 Cascoded diode in triode when hot
-------------------------------------

The first core cascoded MP1's diode with a low-voltage cascode on a pair unit
of W/L 10. At ff and 125 C the pair's V_SG fell to 0.17 to 0.22 V, which left
the diode's cascode in triode and the loop drains unmatched. The pair now uses
plain diodes (MP1 and the output device), and only MP2 and the output copy
carry cascodes, biased from a replica (vcp) so that V_SD(MP2) equals V_SD(MP1).
MPC2 has eight units like MP2, so its V_SG is lower than the diode's by
exactly the drop across R. Scratch DC runs at tt, ss and ff put the two drains
within 4 to 12 mV of each other.

1.2 Curvature of the wide pair
------------------------------

A pair unit of W/L 10 left about 4 C of n_sf curvature after a 0 and 85 C trim
in a scratch DC sweep at tt. The unit is now w=2.5u l=2u (W/L 1.25), which puts
MP1 near an inversion coefficient of 1 and MP2 in weak inversion, and R_L
carries an rhigh segment of about 12 % of its value. The core_dc bench gives
the residual after the two-point trim on VTEMP alone.

1.3 Start-up leakage with lv devices
------------------------------------

The first start-up circuit used an lv NMOS to pull the PMOS gates down. An off
lv NMOS leaks about 4 nA at ff and 125 C (scratch DC run), four times the
specification's idle current. The start-up devices are now sg13_hv, and the
startup bench reads the current of the VDDSU pin at the end of the transient.
The planted fault tests/faults/startup_lv_pullup.patch puts one lv device
back, and the startup bench at the fast corner must then fail.

1.4 Start-up deadlock through the cascode bias
----------------------------------------------

A start-up circuit that pulled only node a down did not start the loop from
its zero state. vcp comes from a replica that the loop itself feeds, so with
the loop dead vcp stayed near VDD and held MPC2 off. MS4 now pulls vcp down
together with a.

1.5 Slow release of the start-up
--------------------------------

With the start-up sensing node b through a weak hv device, x fell slowly once
the loop ran, and the start-up current held the loop off its final value. The
core settled in 16 to 36 us in scratch transients. MS1 now senses vcn, which
rises to two gate-source voltages as soon as the loop carries current, and the
startup bench settles within 3.9 us at tt.

1.6 Long NMOS units against settling
------------------------------------

NMOS mirror units of w=4u l=80u halved the line error of MN1 against MN2 in a
scratch run, but their gate area slowed the loop's settling to 16 us. The
mirror stays at w=1u l=20u, and the line error it leaves is recorded under 4.

1.7 Start-up bench at the slow corner
-------------------------------------

The first startup bench measured its start time where the supply pin crossed
1.08 V. At the slow corner the supply is exactly 1.08 V and the pin, behind its
10 Ohm source, never reaches it, so the measure failed. The bench now takes
the time where the source node crosses 1.0799 V.

1.8 Pair area for flicker noise
-------------------------------

The first core's VTEMP carried 0.48 to 0.58 C rms of noise from 1 Hz, mostly
flicker of MP1 (w=2.5u l=2u) and of the output device MPO. Per-device .noise
contributions in a scratch run at tt put 53 % of the 1 Hz to 10 kHz power on
MP1, 27 % on the NMOS mirror and 16 % on MPO. The pair unit is now w=48u
l=5.6u ng=4 (269 um2, 54 times the first cut's), at the same inversion level
because the loop current rose from 0.33 to 2.25 uA at tt and W/L from 1.25
to 8.6. The NMOS mirror is w=9.5u l=28u at the same V_GS. A scratch run with
the same pair and mirror units of w=6.75u l=20u left 84 uV of VTEMP flicker
at tt, and the larger mirror brought it to 78 uV.

1.9 Start-up released by its own kick
-------------------------------------

With the larger pair, the start-up that sensed vcn did not start the loop.
The kick pulls node a down, the vcn replica source (gate a) then raises vcn at
once, and MS1 released x within 0.3 us at the slow corner, before current
flowed through MP2 and the NMOS mirror. vcp then rose back through its
replica and the loop fell to a leakage-held state of about 2 nA, from which it
took 32 to 38 us to regenerate (scratch startup runs at tt and slow). Two
variants that lifted node b with a source follower from VDDSU failed as well:
with a alone released, the NMOS cascode (gate vcn) stayed off, and with both
kicks the release still came from vcn. MS1 now senses b, which rises only
once current flows through the whole loop, and it is a long lv device
(0.3u/3u), because at 0.5u/2u it released at b = 0.16 V at the fast corner
and one of ten mismatch samples settled in 5.13 us. CS grew to 20u x 20u so
that the power-up coupling outruns MS1's leakage at ff and 125 C. The startup
bench now gives 3.4 to 4.2 us over ten mismatch samples at each corner.

1.10 Cascode drains against temperature
---------------------------------------

The cascodes and the vcp replica were resized with the pair. Three variants
were run by core_noise scratch decks at the three corners. Half-length
cascodes (24u/2.8u) matched V_SD(MP2) to V_SD(MP1) within 3 mV at 27 C but
drifted by 65 mV at 125 C, and the transfer bent by 0.9 to 1.6 C after the
two-point trim. Quarter-width cascodes at the pair's length (12u/5.6u) drifted
by 69 mV from cold to hot. Half-width cascodes at the pair's length (24u/5.6u)
with a replica of 8.5u/5.6u keep V_SD(MP2) 13 to 48 mV under V_SD(MP1), an
offset that moves little with temperature, and this variant is in the
circuit. The architecture asked for 10 mV, and the residual below carries the
difference.

1.11 Curvature correction of the resized core
---------------------------------------------

core_dc runs with R_L of 29 to 35 rppd units and rhigh segments of 30 to 55 um
gave residuals after the 0 and 85 C trim from 0.65 to 2.8 C. 33 units and
41 um put VTEMP at 0.3608 V at 27 C (tt) and leave 0.75 C (tt), 0.83 C (slow)
and 0.92 C (fast), against 0.53 to 0.77 C for the first core and 0.6 C in the
error budget. Longer rhigh segments lowered the residual at the fast corner
to 0.65 C but raised it at the slow corner to 1.3 C, and they lower the gain,
which the fine sensitivity row needs at the hot end.

1.12 Restart of a dead loop with VDDSU steady
---------------------------------------------

The start-up of section 1.9 raised x through CS on the VDDSU edge, and
otherwise only by the leakage of an off hv PMOS (w=4u l=0.5u, gate on VDDSU).
The review of the resized core (design review, finding C2) showed that a loop
which stops with both supplies up, or whose VDDSU is up before VDD rises, is
then restarted only by that leakage. MS2 is now a stack of hv PMOS of
w=0.3u l=30u from VDDSU to x with their gates on vcn. While the loop is dead
vcn sits at VSS and the stack pulls x up. Once the loop runs, vcn rises to
two gate-source voltages, the stack carries little, and MS1 holds x low. The
stack is deep and long so that its current in that state, which the VDDSU
pin carries, stays under the 1 nA of the idle row at ff and 125 C. It was
three devices deep at first, which gave 0.44 nA at the fast corner and
1.05 nA at the fast_wcs crossing (section 8), and it is now four deep.

The startup bench first started a second core from .ic values on its inner
nets (a at VDD, b, vcn and x at VSS). On the extracted netlist ngspice did
not hold those values reliably under uic in scratch runs, and the start
then depended on the netlist. The second core now ramps its VDD with
its VDDSU already up, so that CS couples no edge and only the stack starts
it. The bench prints restart_us, the time to 90 % of the first core's
current, with no row on it. The extracted core restarts in 41 us at tt and
11 us at the fast corner, and in 215 us at the slow corner (section 8.1).

2 Ramp generator
================

2.1 Reset switch too slow
-------------------------

An sg13_hv_nmos reset switch of w=0.3u l=0.45u is current-limited while the
ramp is high and needed 2.2 us at ff and more than 2.5 us at ss to clear a
ramp charged to VDD, against 1.6 us of reset phase. A switch of w=1.5u l=1u
served the first ramp of two plates. On the four plates of section 2.10
(16.3 pF) it took 2.22 us at the slow corner and 2.47 us at ss and -40 C
with VDD at 1.32 V and VDDD at 1.08 V to clear them from VDD to 0.1 mV
(scratch runs). The switch is now w=3u l=1u. Scratch runs give 5.2 kOhm
on at ss and -40 C with a 1.08 V gate, and a discharge from VDD to 0.1 mV
in 0.81 us (tt), 1.35 us (slow), 0.68 us (fast) and 1.50 us at ss with
VDD at 1.32 V. At l=1u the hv leakage per micrometre of width is about a
third of that at l=0.45u, so the switch leaks 35 pA at ff and 125 C with
the ramp at 0.45 V. Every hv drain on RAMP leaks about 1.3 pA/um more at
the bottom of the ramp than at the top, so the switch is no wider than the
reset needs.

2.2 Thin oxide on the ramp node
-------------------------------

An lv NMOS switch on RAMP put 310 pA of gate and junction leakage into the
ramp at ff and 125 C, falling to 11 pA at 0.56 V, which bent the ramp by
0.7 %. An lv PMOS cascode on RAMP injected 1.16 nA through its drain junction
in the same case. RAMP now carries only hv devices, and the cascodes are
kept narrow (10 um in all).

2.3 Series switches in the fast leg
-----------------------------------

The plan opened the fast-range units with a series hv switch. While open,
the cascode sources floated and discharged slowly through the IREF pin into
the ramp, which bent the first fine window by 0.4 to 0.7 % and left about
0.5 mV in the first conversion after a long idle. The fast units now always
run, and a shunt hv PMOS switch at each mirror drain steers their current
into the dump leg outside a fast ramp. The same switches form the dump leg
of the reset phase.

2.4 Cascode gates switched between IREF and VDD
-----------------------------------------------

Switching the cascode gates to turn legs off dumped gate charge onto IREF in
steps of 10 to 50 mV and bent the fast ramp by 13 %. The cascode gates are
now tied to the IREF pin for good.

2.5 Line error of the fast range
--------------------------------

An earlier variant moved the fast ramp slope by 0.16 % (tt) to 0.40 % (ss) for
the supply step, because the bias sink sat in triode at 0.10 V at ss and
-40 C and the drop of the series fast switch changed with VDD. Each leg now
has its own cascode at equal current per unit, and the cascode bias comes
from IREF itself through a resistor string (rhigh and rppd), which sets every
mirror V_SD to 0.17 to 0.21 V below VDD at all corners. An rhigh-only string
left 0.14 V at ff and bent the ramp by 0.2 %.

2.6 Ramp start value
--------------------

The ramp_start bench releases the reset from a ramp charged to VDD and reads
the ramp 100 ns after the release. The schematic run at tt gives start_mv of
0.32 mV, and the reset floor is below 1 uV, so the dump leg keeps the
mirror current out of the switch as intended.

2.7 IREF pin voltage
--------------------

The resistor string that biases the cascodes hangs from the diode gate, so
the IREF pin sits 0.42 V below VBP. Scratch runs put the pin at 0.098 V at
the slow corner, 0.41 V at tt and 0.75 V at the fast corner. The host's
200 nA sink must therefore work down to 0.1 V, which the datasheet states.

2.8 Mirror for flicker noise
----------------------------

The ramp mirror unit of w=1u l=4u ran at gm/I of about 20 with 4 um2 of gate,
and .noise of ramp_gen alone gave 0.08 to 0.10 % of relative current noise
from 1 Hz to 10 kHz. The unit is now w=2u l=64u at 50 nA (gm/I 8 to 11, 32
times the area), which leaves 0.008 % of flicker. The mirror V_SD at the slow
corner is set by VDD less the IREF pin and the hv cascode's V_SG, about
0.2 V, so the inversion level could go no further, and the bias string was
resized to keep the IREF pin above 0.1 V (0.114 V at the slow corner).

2.9 Comparator bias from its own leg
------------------------------------

VBP was the gate of the ramp mirror. It now comes from four w=1u l=4u PMOS in
series, each in its own well, fed with 12.5 nA from a half-unit leg of the
mirror through a 2:1 NMOS mirror of l=128u. A first leg with l=32u NMOS gave
the comparator's unit 59.8 nA at the fast corner, from DIBL at 125 C. The
comparator's output edge no longer reaches the ramp mirror through VBP.

2.10 White noise of the ramp current
------------------------------------

After the resize the ramp's noise was white: the noise bench gave 0.071 C at
tt and 0.088 C at the fast corner, mostly channel noise of the 50 nA output
unit and of the diode, which the ramp averages over the time to the crossing
(section 5). The fine output is now two units (100 nA) and the fast range
eight (400 nA), with four ramp plates (16.3 pF), which gave 0.055 C at tt and
0.067 C at the fast corner. The reset switch doubled to 3u/1u for the larger
plate.

2.11 First release after a forced start
---------------------------------------

ramp_start forces the ramp to VDD before its first reset. When the reset pulls
the ramp down, the mirror drains leave triode and pull the long mirror gate
down by about 11 mV, which recovers over about 5 us and bends the first fine
window by 0.9 % at tt (0.46 % with one fine unit). In operation the logic
holds RAMP_RST high while idle, so no conversion starts from that state, and
the bench's linearity figure records it.

2.12 Reset shifter without a static path
----------------------------------------

The logic holds RAMP_RST high all through sleep, and reset_bar's always-on
pull-up then drew 721 nA at tt, 568 nA at the slow corner and 807 nA at the
fast corner (scratch runs of the earlier ramp_gen, its current in reset
less its current in a ramp). reset_bar now comes from a cross-coupled
shifter: hv NMOS pull-downs on RST and RST_N, which sit off across the
supply, and two cross-coupled lv PMOS pull-ups. A first cut with both
pull-ups at the old pull-up's w=0.15u l=8u raised reset_bar 23 ns after RST
fell at tt, against 5.9 ns before, because the second pull-up's gate more
than doubled the load on reset_bar. The fine ramp's start value then fell
from 0.25 to 0.09 mV. The pull-up on reset_bar is now l=4u and the one on
the other side l=2u. reset_bar rises 6.0 ns (tt), 6.6 ns (slow) and 6.4 ns
(fast) after RST falls, against 5.9, 6.6 and 6.3 ns before. At ss with VDD
at 1.32 V and VDDD at 1.08 V it rises in 5.1 ns, and at ff with VDD at
1.08 V and VDDD at 1.32 V in 8.0 ns. It falls within 0.61 ns at all five
(reset_edge scratch runs). ramp_start gives start_mv 0.195, 0.455 and
-0.069 mV at tt, slow and fast, against 0.252, 0.507 and 0.003 mV, with
the slopes unchanged within 0.01 %.

Asleep, ramp_gen draws 638, 640 and 644 nA from VDD at tt, slow and fast
(sleep_current scratch runs). This is IREF's 200 nA in the diode, the 400
nA of the eight output units in the dump switches and the 37.5 nA of the
half leg. The shifters only leak, and fast_bar's pull-up carries only the
leakage of its off pull-down.

3 Comparator
============

3.1 Ramp kicked through VBP
---------------------------

The first comparator disturbed the ramp by 0.127 mV before its output edge on
the fine range and 0.163 mV on the fast range (ff, 125 C, scratch bench with
the ramp unloaded for reference). When the second stage left the rail, the
gate-drain overlap of its 28-unit load pulled about 12 fC from the bias line,
and a single rhigh of 2.2 MOhm against about 1.3 pF of gates passed it to
VBP within about 1 us. VBP was then the gate of the ramp mirror. The second
stage was halved (one gain device and a 15-unit load) and isolated by two
rhigh segments (4.4 MOhm), which held the kick to 0.055 mV. VBP now comes
from a leg of its own (section 2.9), so the kick no longer reaches the ramp
mirror, and section 3.4 removes the isolation.

3.2 Rejected fixes of the kick
------------------------------

While VBP was still the ramp mirror's gate line, a 1.2 to 4 pF bias
capacitor raised the delay spread at ff to about 18 ns. Three rhigh
segments on the full-size stage worked but left the bias 73 us to settle
after power-up at ss and -40 C. A 0.5 um output inverter cut the current
peak only to 24 uA and raised the delay spread at ss to 16.6 ns.

3.3 Second-stage load
---------------------

The first comparator used a load two units short of balance so that its
offset would cancel the input stage's lag over temperature. After the second
stage was halved, a load one unit short gave a delay spread of 15.4 ns at ff,
while the balanced 15-unit load gave 10.8, 12.9 and 8.0 ns at tt, ss and ff
over -40 to 125 C at 6 mV/us (scratch benches), against 25 ns allowed.

With the larger input pair of section 3.5 the balanced load still gives the
smallest spread. Section 3.8 gives the figures of the resized comparator.
A 16-unit load flattened the delay measured against the undisturbed V_TEMP
and ramp to 5.7 to 8.2 ns, but spread the plain delay to 16.7 ns at ff. A
14-unit load spread that effective delay to 18.5 ns at tt.

The delay_temp scratch bench drives INM from ramp_gen and INP from a
V_TEMP stand-in through 157 kOhm and 50 pF that follows the die temperature.
It gives the comparator with its sleep switches and without the isolation
a fine delay spread over -40, 0, 27, 85 and 125 C of 13.0, 8.8 and 15.3 ns
at tt, slow and fast. The same bench gives 12.1, 7.4 and 14.6 ns for the
comparator before those changes.

3.4 Bias settling after power-up and wake
-----------------------------------------

The two-segment isolation slowed the comparator's bias after power-up to
6.6 us (ff), 13.5 us (tt) and 31.8 us (ss, -40 C) for 1 % (scratch runs),
and to 29.2, 43.9 and 17.1 us with VBP from ramp_gen itself. With VBP
apart from the ramp mirror the isolation only slowed the wake. At a wake
the tail's drain falls from VDD and kicks the bias line down by 28 to
38 mV. The wake_delay scratch bench sleeps 1 ms, raises AWAKE 0.3 us after
PD falls and releases the ramp 37 us after PD falls. With 4.4 MOhm the tail
ran 9.4, 13.9 and 5.5 % high at the release (tt, slow, fast), with 2.2 MOhm
4.5, 6.2 and 3.3 %, and with none 0.9, 0.5 and 1.4 %. Without the isolation
the output edge kicks VBP by 3.4 to 4.2 mV against 2.5 to 3.0 mV with it,
which now moves only the comparator's own bias, and the delay spread grows
by 0.2 to 0.3 ns. The isolation is removed. The fine delay in the first
ramp after a 1 ms sleep equals the steady delay within 0.002 ns (tt),
0.002 ns (slow) and 0.015 ns (fast): 101.00, 140.33 and 75.77 ns, with the
crossing 60, 52 and 71 us after the release.

3.5 Offset and flicker noise of the input stage
-----------------------------------------------

The first comparator (input pair w=2u l=0.5u, mirror w=0.5u l=2u) had an
input offset of 4.72 mV sigma over 20 mismatch samples at tt, against 2 mV
allowed, and 107 uV rms of input-referred noise from 1 Hz to 10 kHz, against
45 uV. Scratch runs that quadrupled the gate area of one pair at a time gave
3.76 mV with the larger input pair and 3.59 mV with the larger mirror, so the
input pair and the mirror each set about 3.3 mV. The same runs gave 65 and
101 uV of noise, so the input pair made nearly all of the flicker (about
98 uV, against 42 uV from the mirror).

The input pair is now w=10u l=1u and the mirror w=1.5u l=6u. The pair stays
in weak inversion, where its gm/ID is highest, so the mirror's share reaches
the input divided by a large ratio of transconductances. At the same gate
area, an input pair of w=5u l=2u gave 1.7 mV and 37 uV but moved nearly twice
as much charge onto the ramp before the output edge (0.11 mV against 0.06 mV
at tt).

3.6 Gain device copied from a larger mirror
-------------------------------------------

With the mirror at w=1u l=8u, a gain device of the same size loaded node
first with its gate and raised the delay at tt to 258 to 345 ns, with 87 ns
of spread from -40 to 125 C. A gain device of w=0.5u l=4u gave 99 to 124 ns.
The gain device now keeps the mirror's W/L at a ninth of its area, so the
stage still trips near the mirror voltage, and its own offset and noise are
divided by the gain of the first stage.

3.7 Kick of the larger pair onto V_TEMP
---------------------------------------

As the ramp passes V_TEMP, the INP device turns on and its drain (node first)
rises to the gain device's threshold. The inversion charge of the larger gate
and its gate-drain overlap both move charge onto INP. With the core's output
at 150 kOhm and 7 pF, INP moves by 0.11 to 0.21 mV before the output edge on
the fine range, against 0.016 to 0.028 mV with the first input pair, and by up
to 0.39 mV on the fast range after the flip. It recovers with the 1 us time
constant of the filter, long before the next crossing. With the present
2 pF filter of the core the kick before the edge is about twice as large
(0.25 to 0.43 mV), and the effective delay spreads by 18 to 24 ns.

The part of the kick that changes with temperature moves the crossing like a
delay, so the scratch delay bench reports the delay in two ways. The plain
delay runs from the ramp's crossing of INP as it is to the output edge. The
effective delay runs from the crossing of the undisturbed ramp line with the
undisturbed V_TEMP, so it carries both kicks. A cascode on the pair's drains
would remove the overlap part, but it would stack a second device between
V_TEMP at -40 C and the mirror voltage at ss and 1.08 V, and it was not
tried.

3.8 Figures of the resized comparator
-------------------------------------

The figures below come from scratch benches on the schematic (kit devices,
estimated wire loads), run with ``signoff sim`` through a configuration kept
outside the project. The offset is the DC input step that brings the second
stage to mid-rail, swept in 0.05 mV steps with INP at 0.36 V. The noise is
the input-referred spectrum of .noise at the second stage's output, with a
bench servo of a huge time constant holding INM so that the second stage sits
at mid-rail. The delay benches drive INM from ramp_gen and INP from V_TEMP
through 150 kOhm and 7 pF, at -40, 0, 27, 85 and 125 C.

The following table gives each figure at each corner for the resized
comparator, with the first comparator's figure in parentheses where the same
bench measured both. Delays and kicks are taken over -40 to 125 C at each
process corner.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Input offset, sigma of 40 samples (mV)
     - 1.45 (4.72)
     -
     -
   * - Input noise, 1 Hz to 10 kHz (uV rms)
     - 33.5 (107)
     - 30.1 (96.6)
     - 37.9 (120)
   * - Input noise density at 1 Hz (uV per root hertz)
     - 10.9 (35.2)
     - 9.8 (31.8)
     - 12.3 (39.5)
   * - Input noise density at 100 kHz (nV per root hertz)
     - 64 (128)
     - 53 (112)
     - 80 (148)
   * - Fine delay (6 mV/us), range (ns)
     - 95.8 to 101.2
     - 153.2 to 158.7
     - 47.8 to 59.3
   * - Fine delay spread, plain (ns)
     - 5.4 (11.5)
     - 5.5 (13.3)
     - 11.5 (6.6)
   * - Fine delay spread, effective (ns)
     - 11.3 (6.9)
     - 12.4 (9.9)
     - 9.8 (5.5)
   * - Fast delay (24 mV/us) spread, plain (ns)
     - 13.1 (13.3)
     - 14.5 (13.8)
     - 10.5 (10.8)
   * - Fast delay spread, effective (ns)
     - 7.3 (10.9)
     - 8.9 (12.1)
     - 4.8 (6.9)
   * - Supply current, largest (uA)
     - 2.34
     - 2.41
     - 2.30
   * - INP kick before the fine edge, largest (mV)
     - 0.20 (0.025)
     - 0.20 (0.022)
     - 0.20 (0.028)
   * - INP kick after a fast-range flip, largest (mV)
     - 0.39 (0.065)
     - 0.39 (0.064)
     - 0.39 (0.066)
   * - Ramp error from VBP at the fine edge, largest (mV)
     - 0.019 (0.028)
     - 0.011 (0.020)
     - 0.036 (0.044)
   * - Ramp error from VBP at the fast edge, largest (mV)
     - 0.028 (0.040)
     - 0.012 (0.019)
     - 0.067 (0.088)
   * - Bias settling to 1 % after the supply (us)
     - 29.1 (29.2)
     - 43.8 (43.9)
     - 17.0 (17.1)

The first comparator's delay spreads in parentheses come from -40, 27 and
125 C only. The ramp error from VBP is the ramp's departure from its earlier
line at the output edge with VBP shared, less the same with the comparator
biased from a replica diode of its own. The white part of the noise
spectrum, about 53 nV per root hertz at tt after the flicker part is taken
from the density at 100 kHz, adds about 5 uV to the 1 Hz to 10 kHz figure.

The fine delay bench was also run at the crossed supplies. At ff with VDD at
1.08 V the plain delay spreads by 11.0 ns and the effective delay by 7.0 ns
over -40, 27 and 125 C. At ss with VDD at 1.32 V the spreads are 5.1 and
11.7 ns.

The whole circuit with the resized comparator and the present core reads
fine code 601 at tt (598 with the first comparator). The input pair adds
gate capacitance to the ramp and lowers its fine slope by 0.28 % (6.073 to
6.055 mV/us in the delay bench at tt), the delay is about 37 ns longer, and
the kick onto the 2 pF filter adds about 0.4 mV to V_TEMP at the edge.

3.9 White noise of the input pair
---------------------------------

The noise bench counts the comparator as its output noise over its
low-frequency gain, because the crossing moves by the output noise over the
output's slope, and the output's slope is the ramp's times that gain. With the
30-unit tail the pair's channel noise over the comparator's bandwidth of
about 2 MHz gave 0.096 C at the fast corner, the largest share of the reading.
The tail is now 80 units (4 uA) and the gain device 0.5u/5.3u, so that it
carries the load's 0.75 uA at the mirror voltage. That gave 0.047 C. The fine
delay is then 59 to 74 ns at the fast corner and 140 to 147 ns at the slow
corner over -40 to 125 C (scratch delay bench), and the spread stays under
the 25 ns budget.

3.10 Sleep switches
-------------------

Asleep, AWAKE opens two hv NMOS switches, one at the shared foot of the
mirror and one at the gain device's foot. The tail and the load starve with
their gates left on VBP, their drains rise to VDD, and node second holds
the inverter's NMOS on, so OUT is low with no crowbar. The comparator then
draws 1.25 nA (tt), 0.23 nA (slow) and 22.9 nA (fast) from VDD. Of the
latter, 14.9 nA is the output inverter's off PMOS and 0.4 nA the two
switches (sleep_current scratch runs). An lv switch would leak about
7 nA/um at ff and 125 C against 0.09 nA/um for hv. The mirror's switch,
w=5u, has 1.05 kOhm at ss and -40 C with AWAKE at 1.08 V, 4.2 mV at the
tail's 4 uA. Both mirror sides share it, so it adds no offset. The gain
device's switch, w=1u, drops 4.0 mV at 0.75 uA, so the stage trips where it
did. The systematic offset moved by 7 uV at most, and the fine delay by
-0.4 to +0.7 ns with the switches alone (offset and wake_delay scratch
runs). As the tail's drain rises at sleep, the input pair's gate charge
moves INP by 1.3 mV (tt) to 1.8 mV (fast) on 50 pF, 64 to 89 fC, and back
by the same at wake (wake_delay scratch runs). V_TEMP is not held on the
plates (section 13.1), so this charge is gone through R_L long before the
first crossing after a wake.

4 Line regulation of the core
=============================

The core_dc bench steps the supply of the core alone from 1.08 to 1.32 V at
the corner temperature, with the core loaded by the comparator's input device
and a 15 fF route. For the first core VTEMP moved by 0.17 % at tt, 0.21 % at
the slow corner and 0.18 % at the fast corner, which is 0.55, 0.54 and 0.76 C
at the core's gain. The plan gave VTEMP 0.06 % of the line budget. The
resized core, extracted, moves it by 0.20, 0.23 and 0.24 %, or 0.67, 0.61
and 1.00 C. Operating points of the first core at ff and 125 C traced most
of it to MN1. Its cascode MNC1 has a gain of about 70, so its
drain, which follows VDD through node a, moves MN1's V_DS by 3.4 mV, and the
lv NMOS at w=1u l=20u changes its current by about 0.04 % per mV there. The
rest comes from the vcp replica, whose sink drain follows VDD and shifts vcp
by about 2 mV.

The gate of the load on VTEMP takes part as well. The first core_dc bench
loaded VTEMP with a PMOS of w=4u l=2u, eight times the gate area of the
comparator's input device, and read 0.22, 0.24 and 0.27 %. Its gate leakage
to VDD changes with the supply, so the bench now carries the comparator's own
input device (w=2u l=0.5u then, and the resized w=10u l=1u now, through the
comparator_input subcircuit), and the attempts below were run with the
larger load.

Three attempts were made, each run with core_dc and startup on a scratch
copy of the core.

1. NMOS mirror units of w=4u l=80u (section 1.6) halved the line error to
   about 0.11 % at tt, but the core took 16 us to settle.
2. A cascode on the vcn replica's PMOS source (gate vcp) held vcn, but
   moved the line error only from 0.219 to 0.213 % at tt and from 0.270 to
   0.259 % at the fast corner.
3. A regulated cascode on MN1 (an NMOS unit sensing MN1's drain and driving
   MNC1's gate, fed by a PMOS copy of the diode current) brought the line
   error to 0.138 % at tt and 0.203 % at the fast corner, but the settling
   time at the slow corner grew to 6.1 us against the 5 us allowed.

None of the three went into the circuit. The replica source MPN was later
made a whole pair unit, which cut the core's part by about a tenth
(section 19). The whole analog path meets the specification's line row at
every corner nevertheless, because the ramp's own small supply coefficient
partly offsets the core's, and section 19 gives its figures with VDD
alone and with both supplies. The margin rests on that offset and is
recorded here so that a change of the ramp generator is checked against
it.

5 Reading noise
===============

The noise bench (benches/noise.py with benches/noise.sp) runs .noise of the
three blocks at each corner. ngspice has no periodic noise analysis and its
devices are silent in transient, so every figure here is an estimate, and no
transient run carries it. Each block's spectrum is referred to VTEMP and
converted to degrees by the VTEMP gain through 0 and 85 C. VTEMP is taken as it
is. The comparator's output noise is divided by its gain at 1 Hz. The ramp
current's relative noise counts through the crossing time t_c = C V_TEMP / I,
whose relative error is the current's relative error averaged over the ramp:

    S_ramp(f) = V_TEMP^2 * S_I(f) / I^2 * sinc^2(f * t_c),   sinc(x) = sin(pi x)/(pi x)

with t_c = 102.4 us * V_TEMP / 0.620 V from the nominal transfer. Each
spectrum is fitted with W + K/f from 1 to 100 Hz. The flicker part is the
integral of K/f (weighted as above) from 1 Hz to 10 kHz, and the white part
is the rest of the integral from 1 Hz to 100 MHz.

Three attempts brought the reading within its 0.14 C. The first core with the
first ramp and comparator read 0.33 C at tt. The resized core (section 1.8)
with a 40 pF filter, the first resized ramp and the resized comparator read
0.14, 0.12 and 0.16 C at tt, slow and fast. The doubled ramp (section 2.10),
the 4 uA comparator tail (section 3.9) and a 50 pF filter give the figures
below (noise bench, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part (C rms)
     - tt
     - slow
     - fast
   * - VTEMP, white / flicker
     - 0.067 / 0.061
     - 0.057 / 0.058
     - 0.078 / 0.064
   * - Ramp current, white / flicker
     - 0.055 / 0.019
     - 0.046 / 0.016
     - 0.067 / 0.023
   * - Comparator, white / flicker
     - 0.040 / 0.030
     - 0.034 / 0.027
     - 0.047 / 0.034
   * - Reading (reading_noise_c)
     - 0.118
     - 0.104
     - 0.137
   * - Flicker (flicker_noise_c)
     - 0.071
     - 0.066
     - 0.076

The white part at VTEMP integrates to about 3.4 q V_TEMP / C_f whatever the
current or R_L, three times the output device's own shot noise, because the
loop passes the diode's and the NMOS mirror's channel noise with R_L/R. A
larger C_f is therefore the only lever on it, and R_L times 50 pF (7.9 us)
sets the power-up wait. The figures are not yet in the trimmed error, which
waits for the model (signoff/pending, vtemp_noise_budget).

6 Benches
=========

6.1 Parameters in control blocks
--------------------------------

The whole-circuit decks first used {vddd} and the parameter fast inside
their control blocks, where ngspice reads no .param value, so no transient
ran. The decks now pass them with .csparam.

6.2 Measure names equal to node names
-------------------------------------

Measures named overflow and underflow shared their names with d_cosim nodes,
and the expression that added them read the node vectors instead. The
measures are now overflow_flag and underflow_flag.

6.3 Missing d_cosim image
-------------------------

ngspice does not stop when the compiled logic is missing. It reports the
missing file and then hangs in the transient. The sweep runner checks the
image before its first run, and signoff's own decks copy it into each run
folder.

6.4 Timestep too small at the first reset edge
----------------------------------------------

In the first CI run one mismatch sample of the conversion bench at tt stopped
with 'timestep too small' at 1.151 us, on the first edge of the logic's
outputs. The bridge edges of 200 ps into the crossing cells were replaced by
1 ns edges, which a flop driving the long route to the analog blocks gives,
and the same sample then converted (fast 150, fine 597).

6.5 Operating point at ss, -40 C and VDD 1.32 V
-----------------------------------------------

In the first ``make crossings`` run the conversion and noise benches found no
operating point at the slow_high crossing (ss, -40 C, VDD 1.32 V, VDDD
1.08 V). Gmin and source stepping met a singular matrix at rppd nodes of the
core and the ramp generator, and ngspice fell back to its transient
operating point, which runs 10 us by default. That left VTEMP 57 mV high in
the noise deck, against the 50 pF filter's settling of about 70 us, so the
servo of the comparator, whose time constant is 1e12 s, stayed open and the
noise bench stopped on a comparator gain below 1. The conversion deck
repeated the failing operating point and stopped with 'Too many iterations
without convergence' before its first time point. The transient fallback of every bench with an
operating point now runs 200 us from the supplies, and the noise deck sets
gmin to 1e-14 S, with which gmin stepping converges there. The conversion
bench at slow_high then reads fast code 132 and fine code 526 (scratch run
of the deck), and the noise bench 0.104 C. Where the first Newton solution
converges, neither change acts.

The line bench met the same failure at the slow corner itself (ss, -40 C,
1.08 V) once the core was extracted. Two of its four transients started
from the 10 us fallback with VTEMP still settling, and it read a supply
shift of 6.77 C, and up to 22.8 C over six mismatch samples. With the 200 us
fallback it reads 0.68 C, and 0.66 to 0.71 C over the same samples.

6.6 Fine code taken from a second fast conversion
-------------------------------------------------

The conversion bench reads the fine code at the first VALID after ENABLE
rises again at 30 us. It first took the second VALID of the run, on the
assumption that the second fast conversion is always aborted at 29 us. At the
slow_bcs crossing the fast ramp is quick enough for that conversion to end
at 26.5 us, and the bench printed its fast code 108 as the fine code. The
fine measures now start at 30 us.

6.7 Operating point of the line bench
-------------------------------------

At the slow corner the line bench's second transient, at -30 C and 1.08 V,
found no operating point: dynamic and true gmin stepping and source stepping
failed, with rppd string nodes of the core going singular, and ngspice fell
back to its 200 us transient operating point, which signoff notes. A fresh
operating point at -30 C failed the same way, so the state that the first
transient left was not the cause. A nodeset of the core's nodes a, b, vcp
and vcn at their settled values let -30 C converge but made -40 C fail, and
was not kept. The deck now sets a shunt of 1e-14 S from every node to
ground (option gshunt), and dynamic gmin stepping converges in all four
transients at tt, slow and fast and in the six mismatch samples at tt.
With 1e-12 S shift_c fell by 0.0067 C at fast, and with 1e-14 S it reads
0.6687, 0.6847 and 0.7982 C at tt, slow and fast, against 0.6687, 0.6843 and
0.7983 C before, and 0.653 to 0.686 C over the six samples (signoff sim
line, scratch copy of commit 7520628, core extracted).

6.8 Length of the fine sweep
----------------------------

The fine sweep at the slow corner, two conversions at a time, was the tail of
the CI run while most cores idled. Each conversion now halts three clocks
after VALID rises instead of running to 106 us, and all seven temperatures
run at once, one ngspice thread each. The sweep fell from 6 minutes 4 s of
wall time and 688 s of CPU to 2 minutes 22 s and 514 s, with the same seven
codes, 525 to 857 (signoff sim fine_span, slow, on a machine shared with
other runs).

6.9 Delay read from absolute crossing times
-------------------------------------------

A scratch wake bench took the comparator's delay as the difference of two
measured instants near 1.3 ms, and ngspice's measure results kept too few
digits there: the delays read as whole nanoseconds (101, 139 and 75 ns).
The bench then measured each delay in one TRIG/TARG measure, which keeps
the difference's own precision.

6.10 Length of CI with the power-down
-------------------------------------

The first clean-clone CI run with the power-down's benches (commit
601b87d) took 55 min 36 s, because pd_current at the slow corner ran into
signoff's 30 minute bound (section 13.8). With that fixed the run of
commit ae9b48f took 33 min 19 s with 219 minutes of CPU, and its timeline
from the run folders' stamps showed signoff starting the command benches
first and the wake bench last, whose slow corner then ran alone with
powerup for the last minutes. The wake bench now steps up to 100 us while
the IP sleeps, powerup at most 20 ns as the conversion bench does, and the
restart bench ends at 90 us, each with the same figures; the run of
commit 158dbec took 30 min 41 s with 202 minutes of CPU. make test now runs
the core's own sign-off beside the thermometer's (commit 8aac9ad:
29 min 1 s with 196 minutes of CPU).

7 Whole circuit
===============

The figures of this section come from ``signoff sim signoff/thermometer.toml
BENCH --corner CORNER`` on the extracted core, with the ramp generator and
the comparator on their schematics, unless a figure says otherwise.

7.1 Centring the transfer
-------------------------

The first whole-circuit conversion at tt read code 607 at 27 C against the
nominal 598.6, 4.7 C high with 5 C allowed. VTEMP was 2 mV above its nominal
0.362 V, and the ramp and the comparator delay added the rest. The rhigh
segment was shortened from 120 um to 113 um, which put VTEMP 1.3 mV under
nominal at 27 C. After the resize for noise (sections 1.8 to 1.11) the
conversion bench reads fine code 601 at tt, 1.69 C above the nominal
transfer.

7.2 Residual curvature
----------------------

The fine_span bench converts at -40, 0, 25, 50, 85, 105 and 125 C and prints
the largest departure of the codes from the line through the 0 and 85 C codes.
It gives 0.32 C at tt, 0.50 C at the slow corner and 0.45 C at the fast
corner. These include the quantisation of the integer codes, and no other
error source of the budget, since the run has no mismatch and no noise.

7.3 Least fine sensitivity
--------------------------

The least fine sensitivity is 1.68 codes/C, at the fast corner between 105
and 125 C. The ramp is fastest there (cap_cmim at bcs), and the curvature
correction lowers the slope at the hot end. The slow corner gives
1.96 codes/C and tt 1.83 codes/C. An earlier run on the extracted core with
the 40 pF filter gave 1.60 codes/C at the fast corner (section 10.6).

7.4 Untrimmed spread
--------------------

Twelve mismatch samples of the conversion bench at tt give a standard
deviation of 6.05 fine codes at 27 C (codes 591 to 612) in a ``signoff sim``
run with the three-deep pull-up of section 8.1, and 6.22 codes in the CI
run of the present core. That is about 3.4 C at 1.83 codes/C before trim. The first cut gave 17.8 codes. The sources are
these, from the figures at hand and not separated by a run of their own.
The comparator's input offset of 1.45 mV sigma (section 3.5, measured with
the 30-unit tail) is 2.4 codes at the fine range's 1650 codes/V. The rest,
about 5.5 codes when the two are taken as independent, comes from the
core's pair and mirrors, which move VTEMP through R_L/R, and from the ratio
of the ramp mirror. The two-point trim removes the offset and the gain parts
of all of them.

7.5 Fine codes at 3 sigma
-------------------------

The fine codes must stay within 1 to 1022 over the temperature range with
mismatch. The spread of section 7.4 is mostly relative (VTEMP and the ramp
current scale the code), so it is taken as a relative sigma of 1.04 % (6.22
of 601 codes), 3.1 % at 3 sigma. The table below applies it to the codes of
fine_span at each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Codes of fine_span
     - Codes at 3 sigma
     - Margin to 1 and 1022
   * - tt
     - 477 to 781
     - 462 to 805
     - 461 and 217
   * - slow
     - 525 to 857
     - 509 to 884
     - 508 and 138
   * - fast
     - 427 to 709
     - 414 to 731
     - 413 and 291

Taken as a fixed 19 codes (3 times 6.22) instead, the range is narrower
still. No corner comes near either end.

7.6 Supply current of the control logic
---------------------------------------

The whole-circuit benches run the control logic in d_cosim, which draws no
current, so the conversion deck prints only the analog share of the supply:
the VDD and VDDD currents averaged over each conversion's ramp, from the
release to VALID, as supply_analog_fast_ua and supply_analog_fine_ua. The
deck's post, benches/logic_supply.py, adds the logic's share and prints
supply_ua, the larger of the two conversions' sums. The logic's share comes
from the synthesised gate netlist on the kit's standard cells as
transistors. ``make gates`` types the netlist out as one subcircuit with
benches/gate_netlist.py, and the post runs it through one short conversion
at the deck's corner and clock.

The post's deck, benches/logic_supply.sp, drives the gate netlist as the
sketch below shows. The host's inputs have 1 ns edges through 50 Ohm, as in
bench_top.inc, and the comparator edge passes its own sg13g2_buf_1 crossing
cell. The synthesised netlist has no clock tree, so one sg13g2_buf_8 on the
metered VDDD stands for the tree that the flow adds. The crossing cells have
a supply of their own, since the deck already counts them.

::

                                          VDDD, metered
                                               |
   CLK --50 Ohm--+--[buf_8]--+--clk------>+------------------+
               20 fF       40 fF          | thermometer_ctrl |--RAMP_RST--+--[buf_1]--10 fF
   RST_N, ENABLE, RANGE --50 Ohm--------->|   gate netlist   |--RAMP_FAST-+--[buf_1]--10 fF
   edge --10 kOhm--[buf_1]--+--cmp------->|                  |          10 fF each
                          10 fF           +------------------+--CODE, VALID, OVERFLOW,
                                                                UNDERFLOW--20 fF each

The loads are estimates, all of them the kit's cparasitic, and the table
gives each of them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Net
     - Load
     - Reason
   * - clk, after the buffer
     - 40 fF
     - about 400 um of clock route to the 30 flops
   * - CLK, before the buffer
     - 20 fF
     - the host's route to the pin
   * - RAMP_RST and RAMP_FAST
     - 10 fF and one sg13g2_buf_1
     - the long route to the crossing cells at the analog blocks
   * - CODE, VALID, OVERFLOW, UNDERFLOW
     - 20 fF each
     - the routes to the host's registers
   * - cmp
     - 10 fF
     - the route from the comparator's crossing cell

The whole fast and fine sequences of the conversion deck (135 us) are not
simulated on transistors. The gate netlist costs 75 to 95 s of one core per
microsecond of transient at tt with the project's reltol 1e-4 and gear, so
the two sequences would take over three hours a run, and CI runs the bench
13 times (tt and 12 mismatch samples). The short run instead holds the
reset release, ENABLE, RANGE, the reset phase of 17 clocks, the 2 latency
clocks, 8 counts, a comparator edge, the finish clock and the clock where
VALID falls, 31 clocks in 3.125 us. The logic's counter sets every phase
length but the counts. Each clock's VDDD charge is integrated over one
period from a quarter period before its rising edge, so that it holds one
rising and one falling edge, and the post averages the charge of the
clocks of each phase. It checks that the gate netlist released the ramp,
raised VALID and gave code 8 at the expected edges, and fails otherwise.

The post reads from the deck's output the clock period, each conversion's
code, the clocks of its ramp and of its reset phase, and the analog share.
It checks that each ramp lasted its code plus 3 clocks. Over the same ramp
window as the analog share, the logic draws::

   I_logic = (2 Q_latency + code Q_count + Q_finish) / ((code + 3) T),

and supply_ua is the larger of the analog share plus I_logic over the two
conversions. The reset phase and the VALID clock lie outside that window.
They enter supply_logic_sequence_ua, the logic's current from ENABLE to the
fall of VALID, which the post prints for comparison.

The figures come from ``signoff sim signoff/thermometer.toml conversion
--corner tt --samples 0`` on commit 4b6ec74, with the core extracted and the
other analog blocks on their schematics, and the CI run of commit 5c1868b
gave the same figures to four digits with the netlist of the flow's own
``make synth``. The gate netlist of the first run came from a scratch run of
the stock OpenROAD flow's synthesis step (Yosys with the platform's script
and a 100 ns clock), 115 cells with 30 sg13g2_dfrbpq_1, and the flow's own
synthesis gives 115 cells as well. The table gives the charges of one clock.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Phase
     - Clocks in the short run
     - VDDD charge a clock (fC)
   * - reset phase
     - 17
     - 843.3
   * - latency
     - 2
     - 933.1
   * - count
     - 8
     - 865.6
   * - finish
     - 1
     - 1250
   * - VALID falling
     - 1
     - 855.2

With codes 151 and 601 the logic draws 8.69 uA in the fast conversion and
8.67 uA in the fine one, and the sums are 23.98 uA and 22.89 uA, so
supply_ua is 23.98 uA against the 40 uA of supply_current. The codes (151
and 601) and the reading error (1.69 C) are those of the run before the
post was added. The bench took 5 minutes 52 seconds on one core, of which
the short run took 238 s, against 1 minute 32 seconds before the post.

Several parts of the figure are estimates. The counts 0 to 8 toggle 1.9
counter bits a clock, against nearly 2 in counts of 151 and 601. The
internal nets of the synthesised netlist have no wire load, and one buffer
stands for the whole clock tree. In a scratch run of an earlier version of
the deck, six reset clocks drew 19 % less VDDD charge when the host's
source drove the clock pins without the buffer, so the tree's share is
large, and the routed netlist of logic_flow should replace the estimate
once the flow is built.

The deck's reltol and method are the project's. In scratch runs, the
charge of the first microsecond at reltol 1e-5 was 0.4 % below that at
1e-4, trap at 1e-3 read the phase charges 4 to 9 % high, and gear at 3e-4
stopped with 'timestep too small' on the clock pin at the slow and fast
corners. The logic's rail has no series resistance, because with the 1 Ohm
of bench_top.inc every scratch run stopped with 'timestep too small' within
its first microsecond. At the slow corner each Newton iteration took about
six times as long as at tt (0.6 us of the short run in 264 s at reltol
3e-4), so ``make crossings`` has not been run with the post, and the supply
figures of section 8 are the analog share alone.

In a ``signoff sim`` run with ``--samples 2``, both samples ran the post
(241 s and 256 s) and printed supply_ua of 24.01 uA and 23.89 uA. The
twelve samples of CI would have added about 50 minutes of one core, so a
mismatch sample (SIGNOFF_SEED set) now skips the gate netlist and prints no
supply figure. The samples judge only the fine code's spread, and
supply_current is judged on the nominal run.

8 Crossing runs
===============

``make -j4 crossings`` runs the startup, core_dc, ramp_start, noise and
conversion benches once at each crossed corner of benches/crossings.toml,
outside CI, with the core extracted. The corners cross the supplies against
process and temperature (slow_high: ss, -40 C, VDD 1.32 V, VDDD 1.08 V,
passives wcs; fast_low: ff, 125 C, VDD 1.08 V, VDDD 1.32 V, passives bcs) and
the passives against the transistors (slow_bcs: ss, -40 C, 1.08 V, passives
bcs; fast_wcs: ff, 125 C, 1.32 V, passives wcs). Each run writes its report
under build/crossings/CORNER/BENCH.

The first run stopped at slow_high in the conversion and noise benches, on
the operating point (section 6.5), and read a false fine code at slow_bcs
(section 6.6). Both benches were mended and the run repeated. The repeated
run missed one row, the idle current at fast_wcs (section 8.1), and the
startup bench was run again at the four corners after the mend. The table
below gives the figures of each bench that bear on a row or on the design:
the startup rows with the mended core, and the other rows from the repeated
run, whose core had the three-deep pull-up of section 8.1. That stack only
acts on the start-up node, which MS1 holds low once the loop runs.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Bench, figure
     - slow_high
     - fast_low
     - slow_bcs
     - fast_wcs
   * - startup, settle_us
     - 3.73
     - 3.32
     - 2.62
     - 1.54
   * - startup, idle_current_na
     - 0.0013
     - 0.0095
     - 0.0000006
     - 0.79
   * - startup, restart_us
     - 58.5
     - 11.2
     - 184
     - 10.7
   * - startup, vtemp_settle_us
     - 66.7
     - 52.4
     - 45.6
     - 79.6
   * - core_dc, VTEMP at 27 C (V)
     - 0.3635
     - 0.3567
     - 0.3630
     - 0.3580
   * - core_dc, gain (mV/C)
     - 1.103
     - 1.095
     - 1.140
     - 1.063
   * - core_dc, residual after trim (C)
     - 0.81
     - 0.78
     - 0.43
     - 0.80
   * - core_dc, core line (%)
     - 0.233
     - 0.235
     - 0.243
     - 0.226
   * - ramp_start, start_mv
     - 0.35
     - 0.11
     - 0.26
     - 0.06
   * - ramp_start, fine slope (mV/us)
     - 5.55
     - 6.61
     - 6.79
     - 5.42
   * - ramp_start, fine ramp at full count (V)
     - 0.567
     - 0.671
     - 0.693
     - 0.553
   * - noise, reading_noise_c
     - 0.104
     - 0.137
     - 0.102
     - 0.139
   * - noise, flicker_noise_c
     - 0.066
     - 0.076
     - 0.061
     - 0.081
   * - conversion, fast and fine code
     - 132, 526
     - 178, 707
     - 108, 427
     - 216, 859
   * - conversion, supply_ua, analog share only (section 7.6)
     - 12.9
     - 19.1
     - 14.3
     - 16.0

No conversion raised a flag, and every fine code lies within 1 to 1022. The
conversion_typical row is set at tt and 27 C, so the bench reports it as
missed at every crossed corner, where the die is at -40 or 125 C and the
reading is untrimmed (18.7 to 43.1 C). That is the offset that the
two-point trim removes, and it is no failure of a block. Every other
printed row is met.

8.1 Idle current at fast_wcs
----------------------------

With the pull-up stack of section 1.12 three devices deep, the VDDSU pin
carried 1.05 nA at fast_wcs against the 1 nA of startup_idle_current. At
wcs the core resistor is largest, the loop current and vcn are lowest, and
the stack's source-gate voltage from VDDSU at 1.32 V is largest (vcn is
0.80 V at the fast corner in a scratch operating point, 0.52 V below VDDSU).
Scratch startup runs on the schematic at fast_wcs gave 1.05 nA with three
devices of 30 um and 0.79 nA with four. In scratch copies of the layout
script, four devices of 30 um kept the core at 194.0 by 218.2 um, while four
of 34 to 38 um, three of 45 um or five of 30 um widened it to 201 to 220 um.
A scratch schematic with three devices of 48 um stopped the startup bench
with 'timestep too small' at 0.6 ns and gave no figure. The stack is now
four devices of 30 um. The extracted core then gives 0.79 nA at
fast_wcs and 0.33 nA at the fast corner, where ten mismatch samples spread
from 0.32 to 0.35 nA, at most 5 % above the nominal value. The fast_wcs
case therefore keeps about 15 % of margin. It is covered by
``make crossings``, which is outside CI.

A deeper stack also restarts a dead loop more slowly. At the slow corner the
restart now takes 215 us, past the startup bench's 200 us, which prints
restarted = 0 there (a scratch run of the bench's deck over 600 us gave the
215 us). Restart has no row, and the datasheet gives the figures.


9 Layout rule check
===================


9.1 Facing wide lines hidden by shielding
-----------------------------------------

The first wide-metal check followed the kit's deck and measured the metal
against its own wide part (the opening by half the width) with shielding on.
Two facing Metal1 lines, each 0.5 um wide and 0.21 um apart over 5 um, gave
no violation. The metal's edge of each line coincides with the edge of its
wide part and shields the gap from the other line. A scratch run of the kit's
deck (table metal1, one process) on the same two lines and on a wide line
with a narrow neighbour at 0.21 um reported M1.e only for the narrow
neighbour. layout/rule_check.py now checks the wide part against the rest of
the metal with zero-distance pairs left out (the cut between a line's wide
and narrow parts touches), and the wide part against itself with a plain
space check. The test test_two_wide_lines_count_once keeps the case.

9.2 Reach of a guard ring
-------------------------

The reach of the substrate ties was first built with KLayout's own Minkowski
sum. On a 60 um P+ guard ring it took 0.2 to 0.36 s a call, and the bisection
of one LU.b violation took 4 to 5 s (scratch runs). The ties are now cut into
convex pieces and each is summed with the 256-sided circle by an edge merge.
The same ring takes 5 ms, and the result equals KLayout's sum (their XOR is empty)
on the ring, on 200 separate ties and on a triangle.
10 Layout of the PTAT core
==========================

The core is drawn by layout/ptat_core.py and signed off by
``signoff run signoff/ptat_core.toml`` (DRC in the kit's deck, LVS by Magic
and netgen, the startup bench on the extracted netlist). The devices sit in
rows with Metal3 channels between them. Each pin reaches its net's track on
a Metal2 stub, and nets that span channels meet on Metal4 trunks at the left
edge. The filter plates lie above the rows, with their Metal5 bottom plate on
VSS. ``make plots`` draws doc/ptat_core_layout.png from the GDS.

10.1 Filter plates above the deck's MIM limit
---------------------------------------------

The kit's deck allows at most 5625 um2 in one MIM device (MIM.g), and the
schematic's filter plates are 91.3 um square (8336 um2). Each plate is drawn
as two halves of w=91.3u l=45.65u in parallel, eight cap_cmim devices in all.
LVS merges the parallel halves and matches the schematic's four plates. The
halves add 183 um of plate edge each, which the model's perimeter term turns
into less than 0.1 % of the 50 pF.

10.2 First DRC run
------------------

The first GDS gave 34 errors in eight rules. MIM.g is covered in 10.1, and
the other seven were fixed in the script. The hv
start-up pull-up needs 0.4 um of pSD beyond its gate (pSD.i1), against 0.3 um
for lv devices. The guard ring's contact arrays overlapped at its corners and
merged into bars (CntB.a, CntB.b2, M1.c1), so the vertical sides now stop
their cuts short of the corners. Via pads of 0.3 um left isolated Metal2 and
Metal3 pieces under the 0.144 um2 minimum area (M2.d, M3.d), so the pads are
0.4 um, and the dummies no longer carry a drain via.

10.3 Stubs meeting in a channel
-------------------------------

With every pin at a fixed point, a resistor head and an NMOS drain in the
first channel fell within one stub pitch of each other. Each pin now carries
the span of its strap (a resistor head, a source strap, a drain bar or a gate
bar), and the script moves a stub to the nearest free place within that span
before it draws the channel.

10.4 Start-up slower after extraction
-------------------------------------

At the fast corner the extracted core settles in 4.92 us against 3.92 us for
the schematic without wire loads, with 5 us allowed (startup bench, both from
``signoff sim signoff/ptat_core.toml startup --corner fast``, with and without
``--schematic``). Magic gives 1.89 pF of wiring in all. About 0.6 pF of it is
the gate area of the large loop devices, which Magic counts as poly over
active (235 fF from a to s2, 117 fF from vcp to p2, 107 fF from b to VSS), and
most of the rest couples the tracks and trunks to the VSS bottom plate above
them. No single net sets the delay. In a scratch copy of the extracted
netlist, removing the wiring of any one of a, b, vcp, x, vcn or s2 gained
0.1 to 0.5 us, removing every capacitor to VSS gained 0.6 us, and removing
all wiring gave 3.75 us. The start-up kick releases later when b rises more
slowly, and the loop then settles from further away. The row was met at
every corner (3.55, 3.96 and 4.92 us at tt, slow and fast), but with 0.08 us
of margin at the fast corner. With the start-up of section 1.12 the
extracted core settles in 1.66, 3.03 and 2.65 us at tt, slow and fast
(``signoff run signoff/ptat_core.toml``).

10.5 Inner nets labelled for probes
-----------------------------------

The startup bench probes and initialises inner nets of the core (a, b, x,
vcp, vcn, s2). Under a layout fault only nets labelled in the top cell keep
their names, so every track carries its net's name on Metal3.

10.6 Benches on the extracted core
----------------------------------

With the layout key in signoff/thermometer.toml every bench simulates the
extracted core. ``signoff sim signoff/thermometer.toml core_dc --corner tt``
gave VTEMP of 0.36085 V at 27 C and a residual of 0.743 C after the 0 and
85 C trim, against 0.36084 V and 0.746 C for the schematic without wire loads
in the same bench with ``--schematic``. The whole-circuit figures on the
extracted core are in section 7.

An earlier fast_sweep run at the slow corner on the extracted core stopped
with 'timestep too small' at -10 C, 0.15 us after ENABLE rose, at a node of
the R_L string. A rerun of the bench on the present core and decks converts
at all twelve temperatures (least step 7 codes). The cause was not found,
and the note is kept in case it returns.

11 Physical flow of the control logic
=====================================

The control logic goes through the stock OpenROAD flow scripts with their
ihp-sg13g2 platform: synthesis in Yosys with the slang front end, floorplan,
placement, clock tree, routing, fill, the final report with its OpenRCX
extraction, the merged GDS, and the KLayout DRC of the platform's minimal
deck (``make drc``). flow/run_flow.py runs the flow on flow/config.mk and
flow/thermometer_ctrl.sdc into a folder of its own, times the routed design
at each corner in a separate OpenROAD session (flow/time_corner.tcl) and
prints the figures of the logic_flow bench. ``make flow`` runs it into
build/flow, and ``make synth`` runs the synthesis alone and leaves the gate
netlist in build/flow/results/ihp-sg13g2/thermometer_ctrl/base/1_2_yosys.v.
LVS is left out. The flow's ``make lvs`` fails as installed: the platform
names no LVS deck, and the target writes 'LVS not supported on this
platform' where its result belongs.

The settings that differ from the platform's defaults are these.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - The RTL is SystemVerilog.
   * - ABC_CLOCK_PERIOD_IN_PS
     - 100000
     - The platform reads the period only from a literal -period in the
       SDC, and this SDC gives it by name.
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) stdcell Liberty
     - The flow repairs setup and hold at both extremes, where the figures
       are taken.
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - Hold repair aims above zero, so the figure keeps a margin in the
       measurement's own sessions.
   * - DIE_AREA, CORE_AREA
     - die 140.64 by 144.90 um, core 100.32 by 102.06 um
     - The core lies on the site grid (209 sites by 27 rows), and the
       power ring takes 4.5 to 16.5 um outside it.
   * - MAKE_TRACKS
     - Metal1 to Metal5 at 0.48 um in x and 0.42 um in y
     - The platform's tracks miss the 0.48 um site and the 3.78 um row.
   * - FASTROUTE_TCL
     - layer adjustment 0.3 on Metal2 to Metal5
     - Detailed routing meets fewer crowded tiles.
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree too.
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - The fill holds no decap cells.
   * - OR_SEED
     - 42
     - The detailed router runs from a fixed seed.

With the platform's own tracks and layer adjustment, a scratch run of the
same configuration took 14 s in global routing and 28 s in detailed
routing, against 4 s and 19 s for the run of section 11.1. Both routes ended
with no violation.

The SDC sets a 100 ns clock on clk with 0.2 ns of setup and 0.05 ns of hold
uncertainty, sg13g2_buf_4 as the driver of every input and 10 fF on every
output. The outputs have 20 ns of setup budget and 0 ns of hold budget
against the next rising edge. ENABLE and RANGE come from the host's own
clock domain and are sampled on the rising edge of CLK (datasheet, section
3), so they have 60 ns of input delay at most (the benches move them 50.5 ns
after an edge) and 0 ns at least, and hold on
them is repaired in the flow. CMP and RST_N are asynchronous to the clock
and enter two-register synchronisers, so no phase to it exists. Each keeps
a 10 ns bound from the port (set_max_delay -ignore_clock_latency) and no
hold or removal check. A first version of the SDC took ENABLE and RANGE as
asynchronous too. ENABLE reaches the sequencer's registers without a
synchroniser, and a falling ENABLE that met the clock edge on which a
conversion ends could then leave VALID and the CODE registers decided
apart, which no bound can prevent. The host's rule now excludes that case,
and the flow checks setup and hold against it. The SDC also sets the 5 % derates (0.95 early, 1.05 late,
on cells and nets), so the flow repairs against the derated timing. Its port
budgets count from the ideal clock edge and nothing in it changes once the
tree is built, so the flow reads it once and repairs timing after the tree
in the stock way.

11.1 Figures
------------

The violation count adds four counts: the router's DRC violations
(5_route_drc.rpt, checked against the routing metrics), the nets of the
last antenna check after routing, the final report's slew, capacitance and
fanout violations, and the KLayout DRC items outside the deck's density
rules (section 11.3). Each corner is timed on 6_final.odb with the SPEF
that the flow's final stage extracts, the committed SDC, that corner's
Liberty alone, propagated clocks and the derates set once more. The SPEF
comes from the platform's single set of OpenRCX rules, so both corners use
nominal wiring, and the 5 % net derate stands in for its spread. A corner
gives no figure unless check_setup is clean and every driver with a
connected net carries parasitics. The worst setup and hold slacks are those
of report_worst_slack, and each figure is the worse of the two corners.

The logic_flow bench of the CI run of commit 5c1868b, with ENABLE and RANGE
synchronous to the clock, gave the figures in the table below, with 60 s
inside the flow's own steps on three cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Bench figure
   * - Worst setup slack
     - 9.6339 ns
     - 9.8511 ns
     - 9.6339 ns
   * - Worst hold slack
     - 0.3959 ns
     - 0.1368 ns
     - 0.1368 ns
   * - Violations (routing DRC, antenna, electrical, KLayout DRC)
     -
     -
     - 0 (0, 0, 0, 0)
   * - KLayout density items, not counted
     -
     -
     - 15

The worst setup path is the 10 ns bound from RST_N to the first register
of its synchroniser. With ENABLE and RANGE taken as asynchronous, a run at
commit ca2f17f gave 8.4939 ns, from the bound on ENABLE to the register of
code[1], and 0.1405 ns of hold slack. In that run the worst
register-to-register and register-to-output setup slack was 78.8 ns at the
slow corner, from ramp_run to the RAMP_RST output, and the worst hold path
was the loop of the ramp_run register at the fast corner. That layout held
150 cells of 2725 um2 (30 registers, 9 clock buffers, 19 port buffers, 5
buffers from placement repair and 2 hold delay cells from the repair after
the tree) in a core of 10239 um2, 27 % utilised, and the present one holds
152 cells of 2758 um2. In that run the flow's own final report, which times
both corners in one session, gave 8.4939 ns of setup and 0.1364 ns of hold
slack. In a scratch session on the same layout without the derates, the
slow setup slack was 0.063 ns larger and the fast hold slack 0.009 ns
larger, so the derates reach the figures.

11.2 Core snapped below 100 um
------------------------------

The first floorplan gave CORE_AREA as 20 20 120 120 in a 140 um die. The
flow snapped the core's lower left corner to the site grid (IFP-0028), to
(20.16, 22.68), and the core became 99.84 by 94.50 um. The core now starts
and ends on the grid, 209 sites by 27 rows, and the die leaves at least
20.16 um outside it on each side.

11.3 Density rules in the KLayout DRC
-------------------------------------

The first ``make drc`` reported 15 items. All lay in the 16 rules that the
deck keeps behind its densityRules switch: the global densities of Activ,
GatPoly, Metal1 to Metal5, TopMetal1, TopMetal2 and LBE and the 800 um
windows of Activ and Metal1 to Metal5. A block of 140 um alone cannot meet
densities that the chip's fill sets. A scratch run of the first floorplan
with the flow's metal fill (USE_FILL = 1) still reported 13 of them, since
that fill adds no Activ or GatPoly and left Metal1 to Metal5 outside their
ranges. The script counts these rules apart, prints them as
density_drc_violations, and leaves them out of the violation count. Every
other rule of the deck counts.

11.4 Dummy loads without parasitics
-----------------------------------

The first timing run stopped with 'nets without parasitics: clkload0/Y
clkload1/Y'. The clock tree builder adds dummy load inverters whose outputs
drive no net, and OpenSTA lists such outputs as unannotated drivers. The
timing script now lists every output pin that drives no net, and only those
may lack parasitics. Its first version compared get_nets with an empty
list and found none, because get_nets gives NULL for an unconnected pin.

11.5 Yosys cache in the temporary folder
----------------------------------------

After the first runs, /tmp held merged Liberty files of Yosys
(yosys-liberty-scl-cache-0), which Yosys keeps for later runs of ABC. The
script points TMPDIR into the run's own folder, so a run neither reads nor
leaves such a cache outside it.

11.6 Kit clock gate in Icarus
-----------------------------

Compiling the kit's whole sg13g2_stdcell.v with the logic builds, but
Icarus 13 prints 68 'sorry' lines for the library's ifnone paths.
rtl/kit_models.py copies only the clock gate's module and the ihp_latch
primitive that it uses into build/rtl/kit_models.v, which the rtl target
and the logic bench compile without a warning.

11.7 Clock tree on the free-running clock
-----------------------------------------

The stock CTS built nine sg13g2_buf_4 on the free-running clock, which
drives only the clock gate and the two PD flops; three of them were delay
buffers balancing it against the gated tree. Liberty power at the typical
corner on that routed layout gives each about 0.4 uA at 10 MHz, and they
run asleep. set_cts_config -skip_nets clk skipped every tree (CTS-0083, no
clock nets). The flow now passes -clk_nets gated_clk in CTS_ARGS: only the
gated net gets a tree, and the flow repairs the hold paths from the
free-running flops with nine data-path buffers, which switch only when PD
changes. Slack and violations are unchanged (make flow).

11.8 Bench race on the power state
----------------------------------

The logic bench's wait for a power state checked its sleep counter at the
same falling edge where the checker counts, before the checker ran, and
reported 13 missing sleeps. The wait now checks 1 ns after that edge.

11.9 Idle state that the ports do not show
------------------------------------------

A mutation that left the count and the phase uncleared on the sleep edge
passed every port check, since the wake clears them too. The bench now
checks inside the design that the sequencer is idle (count 0, ramp_run and
counting low) on every clock asleep.

11.10 Crossing cells in the short gate-netlist run
--------------------------------------------------

With crossing cells on pd_analog and start on the crossing rail, the
conversion post's short run at tt stopped with 'timestep too small' on
vddd_x at the clock edge at 0.85 us. Both outputs stay low with PD held
low, so the deck loads only their 10 fF routes, and the run completes.

11.11 Logic share with the clock gate
-------------------------------------

With PD held low, the conversion bench at tt gives a logic share of
10.72 uA against 8.69 uA before the power-down (charge per reset clock
1050 fC against 843 fC; signoff sim conversion, tt). Scratch 1.2 us runs
split the increase: the clock gate in place of an sg13g2_buf_8 driving the
gated clock adds 26 fC a clock; the two PD flops, pd_analog and start add
about 180 fC, about 0.45 uA a flop at 10 MHz. supply_current stays met
(26.01 uA against 40 uA). Gating the 13 load-enable flops of CODE, the
flags and ramp_fast with a second sg13g2_lgcp_1 would save an estimated
3.5 uA; it is not built.

11.12 Hang of the synthesis
---------------------------

A clean-clone CI run once stopped in the flow's first ABC pass: yosys
blocked reading yosys-abc's output, yosys-abc idle at its prompt after its
script had written output.blif, and run_flow.py waited out its 1800 s
bound. Each make step of the flow now runs in its own process group under
its own bound (synthesis 40 s, routing 420 s), a step that passes its bound
is killed, cleared and run once more with a plain line in its log and
reruns = 1 among the printed figures, and a second time-out fails. A test
with a stand-in yosys that never returns shows the one rerun and then the
failure.

12 Error model
==============

The model (model/thermometer_model.py) writes the conversion as its
equations. V_TEMP is (R_L/R)·n_sf·Vt·ln(8) with a 1:1 copy. The crossing
time from the clock edge that releases the ramp is
(V_TEMP - V_start)/S + t_d + 0.8 ns, where V_start and S are the ramp's line
at that edge, t_d is the comparator and buffer delay at the ramp's slope,
and 0.8 ns is the logic's own clock-to-release delay in the whole-circuit
benches. The code is the floor of that time over the 100 ns clock, with
both flags. The trim codes are the expected means of 64 conversions, each
with the white noise of a reading, and the trim line maps each code to a
reading. The error bound at each temperature from -40 to 125 C, in 1 C
steps, is the systematic error plus three sigma of the noise term of the
architecture's budget: the reading's white noise, the white noise of the
two averaged trim readings through the trim line's weights, and the
flicker wander of ten years between trim and reading plus the trim line's
share of the wander between the two trim readings.

12.1 Block runs
---------------

The model_error and model_fit benches run their own blocks at each corner
and mismatch sample, with the extracted core and the other blocks on their
schematics. The table below lists the runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Parameters
   * - DC sweep of ptat_core, -40 to 125 C in 5 C steps, loaded by the
       comparator's input device, with one rppd unit and the rhigh segment
       at their own drops beside it
     - model/core_sweep.sp
     - V_TEMP(T), R_L/R(T), n_sf(T)
   * - ramp_gen and comparator with the kit buffers, a real reset release on
       the clock grid, a fine ramp then a fast ramp, at -40, -10, 20, 50,
       85, 105 and 125 C, with the threshold at the core's V_TEMP of that
       temperature behind about R_L and 50 pF
     - model/ramp_compare.sp
     - V_start, S and t_d of each range
   * - .noise of the three blocks at the corner
     - benches/noise.sp
     - white and flicker parts of a reading

The comparator's transients at the fine and fast slopes are the same runs
as the ramp's, since the comparator sees the ramp that ramp_gen makes. A
line is fitted to the ramp from 1 us after the release (0.25 us on the fast
range) to 0.5 us (0.1 us) short of the comparator's output edge, where the
pair begins to steer and kicks the ramp. Cubic splines carry each parameter
between the sweep's temperatures. n_sf is the slope factor that the sweep's
V_TEMP implies with the measured R_L/R, so it holds the pair's inversion
level and the core's offsets as well. It runs from 1.66 at -40 C to 1.70 at
125 C at tt (model_error, tt).

12.2 Noise estimate
-------------------

The noise term is an estimate, for two reasons beyond the .noise
estimate itself. The .noise runs are made at the corner's own temperature
and their figures are applied at every temperature. The flicker wander
takes the reading's band up to 10 kHz as its upper corner, the top of the
noise bench's flicker integral, and assumes that the two trim readings are
taken within one hour of each other. With ten years between trim and
reading, 2K(ln(2π·10 kHz·10 years) + 0.58) is 62 K, against 9.2 K for the
flicker of one reading from 1 Hz to 10 kHz, so the wander is 2.6 times the
flicker share in rms. The three-sigma term is 0.72 C at tt, 0.67 C at the
slow corner and 0.80 C at the fast corner, at 125 C where the trim line
weights it most (model_error).

12.3 Threshold parameter overridden by the deck
-----------------------------------------------

The first model_error run at tt gave codes of 594 to 598 over the whole
range and 31.7 C of error. The ramp deck set its own default threshold of
0.36 V after the parameter line that the model adds, so every temperature
compared the ramp with 0.36 V. The deck no longer sets the threshold, and
the block run stops with an error when a deck sets a parameter that the
model gives.

12.4 Figures
------------

The figures below come from ``signoff sim signoff/thermometer.toml
model_error`` at each corner and with ten mismatch samples at tt, at commit
85961c2, on the extracted core, and the CI run of commit 5c1868b printed
the same figures. The mismatch column gives the range over
the ten samples, each trimmed on its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - tt, ten samples
   * - Trimmed error bound (C)
     - 1.49
     - 1.67
     - 1.55
     - 1.43 to 1.55
   * - Systematic part (C)
     - 0.77
     - 1.00
     - 0.76
     - 0.71 to 0.82
   * - Three sigma of noise at its worst temperature (C)
     - 0.72
     - 0.67
     - 0.80
     - 0.71 to 0.73
   * - Fine code range over -40 to 125 C
     - 477 to 782
     - 524 to 857
     - 427 to 709
     - 465 to 790
   * - Least sensitivity (codes/C)
     - 1.83
     - 1.99
     - 1.70
     - 1.82 to 1.85

The systematic part holds the curvature left by the rhigh correction, the
leakage and delay drift that the block runs carry, and the quantisation of
the reading and of the averaged trim codes. The trimmed_error row is met
at every corner and under mismatch. The stretch row of 1.5 C is met at tt
only.

12.5 Agreement with the transistors
-----------------------------------

model_fit compares the model's fast codes with whole-circuit fast
conversions at the twelve temperatures of the fast_sweep bench. At tt the
largest difference is 1 code, at -25 and -10 C, where the model's exact
counts are 127.03 and 134.02, just above a code boundary, and the circuit
gave the code below. The model's crossing there is at least 3 ns later than
the circuit's, and a difference that small shows as one code only near a
code boundary, which the row's one code allows. At the slow corner every
code agrees, and at the fast corner the largest difference is 1 code, at
-40 C (model 108, circuit 107). The CI run of commit 5c1868b gave the same
differences.

12.6 Planted fault
------------------

The planted fault reset_switch_lv draws the ramp's reset switch as an lv
NMOS of the same size. At the fast corner the fine ramp then slows at the
hot end: 25 codes overflow, and the trimmed error bound becomes 61.9 C
(model_error, fast, on a patched copy). The fault is aimed at
trimmed_error, whose bench is the short block runs of the model.

12.7 Comparator balance in slow mismatch samples
------------------------------------------------

Ten mismatch samples of model_error at the slow corner, outside CI, gave
no figure in three of them. Their noise step stopped with 'the
comparator's gain at 1 Hz is 1e-10', because Newton found no operating
point (singular matrix at rppd nodes of the core and the ramp's bias
string, after gmin and source stepping), and the fallback transient left
the comparator's servo unbalanced with its output at 0 V. With every node
of the noise deck shunted by 1e14 Ohm (rshunt), Newton converges in all
ten samples, which then give 1.17 to 1.78 C of bound, and the noise
bench's figures at tt, slow and fast are unchanged to four digits
(reading_noise_c 0.1183, 0.1043 and 0.1365 C).

12.8 Grid of the trimmed error
------------------------------

The model first took the trimmed error on a grid of whole degrees. With a
slope near 2 codes per degree a whole-degree grid meets each code at nearly
the same phase, so the quantisation sawtooth showed as steps in the error
picture. The grid is now 0.1 C from -40 to 125 C. On the same block runs the
bound at tt rises from 1.4919 C on the whole-degree grid to 1.4995 C, and
the systematic part from 0.7698 to 0.7808 C, worst at 123.9 C
(model_error, tt, signoff sim). The picture draws each run as the band of
its least and largest error in each degree.

At the fast corner the whole-degree grid had hidden more. On the 0.1 C grid
the systematic error peaks at 0.98 C at 124.0 C, a tooth of the sawtooth
on top of the curvature, where the whole-degree grid had read 0.76 C, and
the bound rises from 1.55 to 1.77 C (model_error in the clean-clone CI run
of commit 601b87d, with the sleeping blocks of section 13). At tt and slow
the bound reads 1.41 and 1.57 C. trimmed_error stays met at every corner,
and the stretch row of 1.5 C is now missed at slow and fast.

13 Sleep and wake
=================

Figures in this section come from signoff sim runs of the restart,
startup, pd_current and wake benches, and from scratch runs of a copy of
the restart deck while the kick was sized, on the schematic (signoff sim
--schematic) unless they name the extracted core.

13.1 V_TEMP not held on the plates
----------------------------------

The plan held the last V_TEMP on the 50 pF filter behind a switch that
closes once the core has settled (finding P3). A first fine code within one
code of the steady one after 100 ms asleep lets the plates move by at most
about 0.6 mV, which is 0.3 pA of total leakage onto 50 pF, at ff and 125 C,
where the review puts the drift of a held value at one code in about
1 ms. No switch was simulated. The filter is instead left on V_TEMP, R_L
drains it while the IP sleeps, and the logic's wake lasts 37 us to the
ramp's release. V_TEMP then re-settles from 0 V during the wake and the
first part of the ramp, since the crossing comes at least 42 us after the
release at every temperature of the fine range. wake_code_spread measures
the result after 1 ms and after 100 ms asleep.

13.2 Pair leakage asleep
------------------------

With only the NMOS mirror gate b held at VSS, the sleeping core drew
0.35 uA from VDD at the fast corner (scratch operating point). The leak of
MN1 and MNC1 let the PMOS gate line a sit 74 mV below VDD, and the 432 um
of pair and copy then conducted in weak inversion. MPD_A now lifts a to VDD
through a level shifter on VDD fed by PD and AWAKE, with no static path in
either state, and the core draws 0.13 uA asleep there and 14 nA at tt
(restart bench, extracted core).

13.3 Kick too weak, then too strong
-----------------------------------

The first kick, an hv PMOS of 0.3/10 um from the level shifter onto x,
lifted x at 0.27 V/us through the 0.6 pF of CS, and the core took 5.8 us
from PD's fall at tt. At 0.3/2 um x rose in 0.4 us, but MS1 could no longer
pull it down once b had risen, and the loop current overshot to 2.5 times
its final value until START fell (5.9 us at tt). A wider MS1 ended the
kick in time, but at 1 um it leaked enough at ff and 125 C to drain the
charge that CS couples onto x at power-up, and a VDD brownout then took
17 us to restart. The kick now has its own sense, MS5 (3/3 um) on b, in
series with MS6, which conducts only while START is high, and MS1 is left
as it was. Shrinking CS to 10 by 10 um sped the kick too, but the power-up
kick at the fast corner then took 10.8 us to settle (startup, extracted),
so CS stays at 20 by 20 um.

13.4 Level shifter releasing late
---------------------------------

With pair devices of 0.3/2 um the kick's level shifter took 0.5 us to flip
back at the slow corner after START fell. MS6 let go first, MKICK lifted
x to 0.34 V again, and the loop settled 0.5 us later. At 0.3/0.45 um the
pair flips within 0.1 us, and the restart with START takes 4.82 us at the
slow corner, 4.12 us at tt and 3.77 us at fast (restart, extracted core),
against 5 us. The overshoot of the kick, three times the final current at
the slow corner, sets what remains.

13.5 Brownout of VDD alone
--------------------------

With VDDSU steady and no START, a dead loop restarted only through the
pull-up gated by vcn, in 215 us at the slow corner. CS now sits between x
and VDD instead of VDDSU. The two are one net in the analog top, so
power-up is unchanged, and a VDD brownout couples x up as a power-up does:
the restart took 1.0 to 2.9 us from VDD's return to 1.08 V at the three
corners (restart, extracted core, with the bench holding the browning
core's VDDSU steady). With VDDSU browning out beside VDD, as the analog top
joins them, it takes 1.85, 3.53 and 3.29 us at tt, slow and fast (CI run of
commit 5e57661). The startup bench's second core, which
showed the pull-up alone, now sleeps with PD and wakes with no START, so
that coupling cannot hide a dead pull-up.

13.6 MOS capacitance beneath the filter plates
----------------------------------------------

The plan put an hv PMOS gate over a well at VSS beneath the 50 pF MIM
filter plates and counted 4.5 fF/um2 for it. At V_TEMP of 0.2 to 0.48 V
that gate lies below flat band and the silicon beneath it is depleted
(finding P5). The capacitance bench (benches/capacitance.toml, outside CI)
measures the small-signal capacitance of four devices at 10 kHz at six
biases from 0.20 to 0.48 V. Each device has its own node, fed through
1 kOhm. The cmim reference reads 1.516 fF/um2 at tt, which is the kit's
area and edge terms exactly.

The table gives the least capacitance over the bias range and the swing
over it (largest over least, minus 1), per um2 of drawn gate, from the
capacitance bench on the kit's models. slow_hot (ss, 125 C) and fast_cold
(ff, -40 C) are corners of that configuration alone.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - slow
     - fast
     - slow_hot
     - fast_cold
   * - hv PMOS, least (fF/um2)
     - 1.94
     - 1.89
     - 2.02
     - 1.99
     - 1.92
   * - hv PMOS, swing (%)
     - 15.7
     - 14.7
     - 17.3
     - 16.7
     - 15.1
   * - lv PMOS, least (fF/um2)
     - 2.62
     - 2.51
     - 2.83
     - 2.79
     - 2.54
   * - lv PMOS, swing (%)
     - 26.4
     - 22.8
     - 33.3
     - 33.1
     - 22.8
   * - hv varactor, least (fF/um2 of gate)
     - 4.32
     - 4.27
     - 4.35
     - 4.07
     - 4.58
   * - hv varactor, least (fF/um2 of NWell cell)
     - 2.71
     - 2.67
     - 2.72
     - 2.55
     - 2.87
   * - hv varactor, swing (%)
     - 6.8
     - 6.3
     - 7.4
     - 7.1
     - 6.5
   * - cmim (fF/um2)
     - 1.516
     - 1.666
     - 1.367
     - 1.667
     - 1.366

The hv PMOS gives under half of the 4.5 fF/um2 counted in the plan, and
the lv PMOS is depleted as well. A scratch sweep at tt from -1.5 to 1.5 V
puts the hv PMOS's least value, 1.61 fF/um2, at -0.4 V, with accumulation
only above 1 V. The kit's sg13_hv_svaricap (n+ gate over n-well, well on
VSS) lies close to accumulation at V_TEMP. It reaches 4.97 fF/um2 at
1.5 V, the capacitance of its 6.9 nm oxide.

The varactor loses capacitance both at ss and when hot, so its least
value, 4.07 fF/um2 of gate, lies at ss and 125 C, which no signed corner
holds, and it is to be sized from that figure. Its largest cell
(w = 9.74 um, l = 0.8 um, Nx = 10) holds 155.8 um2 of gate in an NWell box
of 22.05 by 11.28 um, 634 fF a cell at slow_hot, so only 2.55 fF/um2 of
silicon remains for the area budget, before spacing between cells, and not
the 4.5 of the plan. The kit's varactor model drives a current out of its
gate node of about -3.5 pS times the bias, identical at every corner and
temperature (scratch operating point at tt, fast and slow_hot); it is
probably a model artifact. The filter itself is unchanged in this issue.

13.7 Sleep current at the fast corner
-------------------------------------

pd_current reads 6.54 uA at the fast corner against its 2 uA (pd_current,
ff, 125 C, 1.32 V). The analog blocks and their crossing cells draw
1.07 uA of it: ramp_gen 0.64 uA with IREF, the sleeping core 0.13 uA, the
comparator 23 nA and the crossing cells' leakage 0.14 uA. The logic draws
5.47 uA with CLK running and 4.30 uA with CLK stopped, so its 132 cells
leak about 33 nA each there; the clock gate and the two PD flops add the
rest. At tt the row is met with 1.26 uA, of which the logic takes 0.53 uA,
and at the slow corner with 1.09 uA.
No change within the logic's one supply domain brings its leakage under
2 uA at ff and 125 C: CODE, the flags and the synchroniser alone are 16
cells that must stay powered, and the sequencer and counter must keep
their idle state. Attempts so far: the design as built (6.54 uA), and the
clock tree kept off the free clock (section 11.7), which lowers the running
part at every corner but not the leakage. The row stays open at the fast
corner in signoff/pending; a switched logic supply, or a leakage-aware cell
choice that this kit does not offer, is what would close it.

13.8 Gate netlist at the slow corner
------------------------------------

In the first clean-clone CI run with pd_current (commit 601b87d) its slow
corner had not finished after 30 minutes and failed, where tt took 3.5
minutes. ngspice's own account of a 0.15 us scratch run of the gate
netlist gave the same 146 timepoints and 585 iterations at both corners,
but 76 s of matrix factoring at ss and -40 C against 0.9 s at tt: the kit's
cells there present pivots below SPARSE's default threshold of 1e-13, and
refusing them filled the matrix. KLU stopped the operating point on the
PSP models' noise nodes. A pivot threshold of 1e-20 in the deck brings the
slow corner to 3.8 minutes with the same figures at the fast corner. The
run at tt then stopped with 'timestep too small' on the analog rail behind
its 1 Ohm source, and a 1 pF decoupling capacitance on that rail, as the
conversion post has on the logic's, lets all three corners finish
(pd_current, signoff sim: 1.26, 1.09 and 6.54 uA).


13.9 Start-up current at the fast_wcs crossing
----------------------------------------------

The kick's level shifter and MKICK sit on VDDSU, and off they leak from it
at ff and 125 C: one hv input device across the supply, one device of the
cross-coupled pair and MKICK. startup_idle_current reads 0.54 nA at the
fast corner (CI run of commit 601b87d) against 0.33 nA before, and at the
fast_wcs crossing, outside CI, 0.99 nA against 0.79 nA (signoff sim
benches/crossings.toml startup --corner fast_wcs), 1 % under the row's
1 nA at that crossing. Longer input devices would leak less but flip more
slowly at the slow corner, where restart_time keeps 0.3 us of margin, so
they are left as they are, and the crossing's margin is recorded here.

14 Control logic for four channels
===========================


Figures in this section come from signoff sim runs of logic_sim,
logic_flow, pd_current and conversion, from scratch Icarus benches that
set the logic of this section beside the logic before it, and from a
scratch d_cosim deck of the control block alone; the scratch benches and
decks were not kept. The conversion run was made on a scratch copy of the
project whose benches/bench_top.inc carries the control block's new node
order.

The logic serves the four sensing cores of the remote-sensing plan
(architecture, section 9.2). CH is registered at the first clock of the
wake after PD, and on the first two clocks of every reset phase: the
first clock out of idle, which follows ENABLE's rise or the end of a wake,
and the clock where RANGE is taken. sel holds the registered channel
one-hot and drives the sense mux. A settled flag belongs to the registered
core. It is set when the core's wake count ends, and after reset, when
every core runs from its own power-up and pd_core is all low until CH is
first taken. PD, a change of CH and ENABLE falling inside a channel wake
clear it. A registration that finds a new or unsettled core sleeps the old
core and wakes the new one on the same edge, with START for 32 clocks and
the 351-clock wake count of section 13, before the reset phase starts
again. pd_core, start_core, sel and code_ch are registers, so no output
to an analog block glitches when two of them change on one edge. Asleep,
only the PD synchroniser and the clock gate run, as before.

14.1 Hang of the synthesis with a long TMPDIR
---------------------------------------------

Without TERM, as in CI's clean environment, Yosys's ABC pass hangs for
good once the line that ABC echoes, 'source
$TMPDIR/yosys-abc-XXXXXX/abc.script', nears 80 characters (tool notes).
run_flow.py put TMPDIR inside the run's folder, about 70 characters deep
under signoff, so every synthesis in CI's environment could hang, and the
rerun of section 11.12 hangs the same way. Each run now gets a fresh
folder from tempfile.mkdtemp directly under /tmp, /tmp/orfs- and eight
characters, for every make step of the flow and for the timing sessions,
and removes it when the run ends, after a failure or a stop by SIGTERM as
well; the per-step bounds and the single rerun stay. A unit test gives a
work folder more than 200 characters deep and finds a TMPDIR of at most 30
characters that is gone after the run, and a stand-in yosys that fails
finds its folder in place while it runs. In a bare environment (env -i
with PATH, PDK_ROOT, FLOW_HOME, PYTHON_EXE, PYENV_ROOT and a fresh HOME,
no TERM), ``make synth`` passed with reruns = 0, and ``signoff sim
signoff/thermometer.toml logic_flow`` ran every step in 85 s with
reruns = 0; neither left a folder under /tmp. The folder's removal also
keeps the Yosys cache of section 11.5 from outliving the run.

14.2 RAMP_FAST left high asleep
-------------------------------

The sleep branch of the sequencer cleared the count and the phase but left
ramp_fast, so after a conversion on the fast range FAST stayed high all
through the sleep, while spice/ramp_gen.spice relies on FAST low asleep for
its fast-leg pull-up to carry only leakage. ramp_fast is now cleared on
the sleep edge and taken from RANGE again at the next reset phase. The
logic bench checks that ramp_fast is low asleep and through the wake, in
four sleeps from the fast range, and lets it fall on the sleep edge alone
outside the ramp reset, since that edge dumps the ramp. Run on the logic
before the fix, the check failed.

14.3 CH unconstrained in the timing
-----------------------------------

The first bare-environment run of logic_flow with the new ports passed
every step of the flow but stopped in the timing session: check_setup
found two input ports without set_input_delay, ch[0] and ch[1]. CH comes
from the host's clock domain like RANGE, so the SDC gives it the host
inputs' 60 ns maximum and 0 ns minimum input delay.

14.4 Behaviour with CH held at 0
--------------------------------

With CH at 0 the outputs that existed before must not change by a single
clock. A scratch Icarus bench ran the logic bench of commit b8c1af9 on the
logic of that commit, renamed, with the new logic beside it on the same
inputs and CH at 0. At 142,884 samples (1 ns after each rising edge, at
each falling edge and 0.5 ns after each edge of RST_N), ramp_rst,
ramp_fast, pd_analog, start_core[0] against START, code, valid, overflow
and underflow agreed, and pd_core[0] equalled pd_analog, start_core[3:1]
stayed 0, sel 0001 and code_ch 0: no mismatch. A random stimulus of 1.5
million clocks on the same pair (ENABLE, RANGE and PD toggled after edges,
PD pulses between edges, asynchronous resets, 917 codes and 272 sleeps)
gave 3,000,948 samples and no mismatch. Against the logic before section
14.2, the first bench found 3,366 mismatches, all on ramp_fast asleep or
in the wake.

14.5 ENABLE inside a wake
-------------------------

The wake after PD runs to its end whatever ENABLE does, as before: with CH
at 0 that keeps every sequence of the logic bench, and the wake_time row,
unchanged. A channel wake belongs to the conversion that found its core
unsettled, so ENABLE low aborts it, START falls, the core stays awake and
unsettled, and the next conversion wakes it again. ENABLE low between
conversions with a settled core awake leaves the flag set, so the
conversion bench's fast conversion, ENABLE low and fine conversion take no
wake.

14.6 Settled flag cleared by PD, unseen at the ports
----------------------------------------------------

Scratch mutations of the logic checked the bench: no abort of a channel
wake by ENABLE, no registration at PD's fall, the settled flag ignored,
CODE_CH never updated, the all-awake state after reset ignored, START one
clock short, CH taken on every reset clock and the first registration
leaving the other cores awake each gave between 33 and 59,040 failed
checks. A mutation that kept the settled flag through PD passed every port
check, because the wake after PD always runs to its end and sets the flag
again. The bench now checks inside the design that no core is settled
asleep, and that mutation gives 5,246 failed checks.

14.7 Size and supply current
----------------------------

The synthesis gives 232 cells with 49 registers, against 132 cells with 34. The
routed block of the bare-environment logic_flow run holds 305 cells of
5109 um2 in the 10239 um2 core (50 %), against 152 cells of 2758 um2. Its
figures are in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Bench figure
   * - Worst setup slack
     - 9.6390 ns
     - 9.8528 ns
     - 9.6390 ns
   * - Worst hold slack
     - 0.3937 ns
     - 0.1376 ns
     - 0.1376 ns
   * - Clock gate setup slack
     - 98.304 ns
     - 99.179 ns
     -
   * - Clock gate hold slack
     - 1.2068 ns
     - 0.4712 ns
     -
   * - Violations (routing DRC, antenna, electrical, KLayout DRC)
     -
     -
     - 0 (0, 0, 0, 0)
   * - KLayout density items, not counted
     -
     -
     - 15

The logic has fifteen registers more than before (sixteen for the
channels, and START's single register gone), and all of them take the
gated clock on every clock while the converter is awake. The conversion bench at tt gives supply_ua of
29.97 uA against 25.54 uA, with the analog share unchanged at 14.83 uA and
the logic's share at 15.14 uA (charge per reset clock 1509 fC against
1050 fC). pd_current reads 1.28 uA at tt against 1.26 uA, of which the
logic takes 0.55 uA with CLK running and 0.04 uA with CLK stopped, and
1.09 uA at the slow corner, as before. At the fast corner it reads
9.49 uA against 6.54 uA: the logic draws 8.42 uA with CLK running and
7.25 uA with CLK stopped, about 31 nA for each of its 232 cells, so the
row stays open there (section 13.7). Two
changes would cut the running part and are not built: start_core and
pd_core decoded from one START register, sel and an all-awake register,
six registers fewer, at the cost of a pulse of one register skew on the
old core's START and PD at the first edge of a wake after PD; or a second
sg13g2_lgcp_1 for the channel registers, which change only at
registrations, wakes and codes.

15 Remote sensing, converter side
=================================

This section comes from scratch runs of the sense mux on its schematic with
ideal DC sources around it (mux_switch and mux_dc scratch runs, whose decks
were not kept), and from signoff sim runs of the block benches and of the
remote channel benches with the core extracted. In the scratch runs the
other lines sat at -30 mV, 0 V, 0.2 V or 0.48 V, the selected line behind
157 kOhm of rppd, and the load was the comparator's input device.

15.1 V_TEMP switches that neither pass nor hold off
---------------------------------------------------

An hv NMOS switch, as planned for VTEMP_SEL's side, does not pass 0.51 V
at ss and -40 C from a 1.08 V gate: 1u/0.45u measured 1.2 GOhm there, and
an hv PMOS with its well on its source 212 MOhm. A plain lv NMOS passes it
(85 kOhm for 1u/0.13u) but off, with its source on a line at -30 mV, leaks
8 nA/um into VTEMP_SEL at ff and 125 C; longer lv devices leak more per
micrometre, since the minimum length has the highest threshold. On and off
conductance scale together, so no size of a single switch met both. Each
channel is now a T-switch of two lv 1u/0.13u NMOS, whose middle node an
off channel clamps to a guard. Two followers copy VTEMP_SEL onto the guard,
27 to 70 mV above it. The inner switch then sees V_GS of -VTEMP_SEL or
less, and its leak no longer depends on the other lines: V_TEMP moved by
8 uV at 0.48 V and 33 uV at 0.25 V at ff and 125 C against the input
device alone, and by 1 to 3 uV at tt, whatever the other lines held. Wider
(2u) or longer (0.26u) switches doubled and quadrupled that leak.

15.2 Guard current
------------------

The followers' current sources, an lv PMOS of 0.15u/20u from VDD with its
gate on VSS and a mirror of its leg, drew 600 to 740 nA at tt, slow and
fast. At l=80u the guard draws 77 to 189 nA, which holds its level within
the figures of 15.1 and sources the outer switches' leak of up to 24 nA at
ff and 125 C. The guard is not switched off in sleep, and with the eight
select cells on VDDD it raises pd_current from 1.26, 1.09 and 6.54 uA at
tt, slow and fast to 1.40, 1.19 and 6.84 uA (pd_current, signoff sim);
the analog share at the fast corner is 1.37 uA.

15.3 Ground-sense switch resistance
-----------------------------------

An hv 6u/0.45u ground-sense switch measured 978 Ohm at 0 V and 1119 Ohm at
+30 mV at ss and -40 C. The switch is now 8u/0.45u in two fingers, 667 and
754 Ohm there. The ramp's plates on GND_SEL move the ramp's start by the
fine current's drop in it, 0.05 to 0.07 mV: ramp_start's start_mv reads
0.249, 0.529 and -0.012 mV at tt, slow and fast against 0.195, 0.455 and
-0.069 mV before, with the same slopes, reset floor and linearity.

15.4 Noise read after the mux
-----------------------------

With the noise bench's V_TEMP read at the mux's output, reading_noise rose
from 0.136 to 0.158 C rms at the fast corner: the vtemp share, integrated
to 100 MHz without the comparator's 2 MHz bandwidth, took in the on
switches' white noise over the small capacitance at VTEMP_SEL. The bench
now reads V_TEMP at the core with the mux and the comparator's input device
after it, and gives 0.120, 0.106 and 0.138 C rms at tt, slow and fast. Of
the rise at the fast corner, the ramp share went from 0.0673 to 0.0703 C:
the ground-sense switch's noise enters the held ramp as a current through
the plates, an overestimate against its effect through the comparator's
bandwidth. The row keeps 1.6 % of margin at the fast corner.

15.5 Ground offset through the converter
----------------------------------------

ground_shift reads +0.24 C for the remote ground at -30 mV and -0.23 C at
+30 mV at tt, 0.25 C and 0.34 C at slow and fast at -30 mV, while a 30 mV
step after the release moves the crossing by 0.005 to 0.035 C. The core's
own V_TEMP, read against its VSS, moved by 0.10 mV (0.09 C) of it at ff and
125 C (gs_op scratch run, operating points of the bench's deck), so most of
the shift lies in the converter, which sees both inputs' common mode move
by 30 mV. The remote ground sits 9 mV (tt) to 15 mV (fast) above its source
with the core's supply current in its 2 mm supply line.

15.6 Ramp current against the converter's temperature
-----------------------------------------------------

converter_temp_shift reads 2.54 C at tt and 6.34 C at the fast corner
against 1 C, and 0.93 C at the slow corner. The crossing spreads in
proportion to V_TEMP (223 and 460 ns at 0.25 and 0.48 V at tt), so the
ramp's slope drifts. With RAMP held, the fine current falls from 99.20 to
98.85 nA at tt and from 98.74 to 97.45 nA at ff from -40 to 125 C
(ramp_tc scratch runs), and the mirror diode carries 198.1 nA of IREF's
200 nA at -40 C and 195.9 nA at 125 C at ff, while the ratio of the fine
output to the diode stays 0.500 (ramp_probe scratch runs). The current
lost leaves the mirror's gate line, where 1784 um2 of lv PMOS gate sit.
When core and converter share the die's temperature the trim takes this
drift in; for a remote channel it is an error. The row stays open in
signoff/pending; a mirror whose gate line does not take current from the
diode is the fix to try.

15.7 Trimmed error with the mux in the model's runs
---------------------------------------------------

With sense_mux in model/ramp_compare.sp the fine crossing comes 5.5 ns
earlier at -40 C and 10.0 ns earlier at 125 C at tt, the fine current's
drop in the ground-sense switch. trimmed_error reads 1.478, 1.566 and
1.688 C at tt, slow and fast, against 1.408 C at tt from the same bench
without the mux in this worktree and 1.57 and 1.77 C in the README's CI
run. The 4.5 ns spread over temperature is 0.025 C; the rest of the change
at tt and at fast is not accounted for here.

15.8 KLU in the remote benches
------------------------------

ground_shift at tt gave the same figures with KLU as with SPARSE within
0.003 C (shift_c 0.2403 against 0.2403, high_c -0.2348 against -0.2381) in
54 s of CPU against 69 s, so the four remote benches run with KLU.

15.9 Coupling bench's run time
------------------------------

The datasheet's largest coupling from a switching net to a V_TEMP line is
taken as 10 fF, spread along the line's five sections, which moves the
50 pF plates by 0.24 mV at each 1.2 V edge. With the 10 MHz aggressor
running from 0.5 us, coupling_shift took 374 s of CPU at tt for 0.024 C,
its 1 ns edges setting the time step; from 10 us after the release it took
310 s for 0.021 C. The aggressor now starts 25 us before the crossing
without it, three filter time constants, and the bench takes 190, 168
and 221 s at tt, slow and fast for 0.016, 0.019 and 0.014 C. The figure
depends on the aggressor's phase at the crossing: the two phases half a
period apart read 0.007 and -0.016 C at tt.

15.10 Mux leakage against the ground-sense drop
-----------------------------------------------

mux_leakage_shift reads -0.039, -0.044 and -0.036 C at tt, slow and fast,
the same within 0.001 C whether the other lines sit at -30 mV, 0.2 V or
0.48 V. The channel through the mux crosses 7 to 10 ns earlier than the
core wired straight, which is the fine current's drop in the ground-sense
switch (15.3) rather than leakage into V_TEMP.
=======

16 Ramp slope against the converter's temperature
=================================================

On a remote channel the converter sits at another temperature than the
core it reads, so the temperature coefficient of the fine ramp's slope is
no longer removed by the trim. Figures in this section come from signoff
sim runs of converter_temp_shift, noise, line and model_error, from a
copy of the ramp_start deck that also reads the IREF pin, and from
scratch decks on copies of ramp_gen: mirror_dc and fast_dc (DC from -40
to 125 C with RAMP held at 0.3 V by a source and RST low, FAST low and
high), and probe runs (converter_temp_shift's transient at -40 and
125 C with 0 V sources in the ramp's branches). The scratch decks were
not kept. All figures are on the schematics.

16.1 Gate leakage of the mirror
-------------------------------

Every lv gate on mirror_g leaks by gate tunnelling into that node, and
the leak is taken from the diode's share of IREF, while the ratio of
output to diode stays 0.5001. With 1784 um2 of l=64u gate on the node
the diode carried 198.37 nA at -40 C and 197.52 nA at 125 C at tt, and
the fine ramp current fell by 0.36 % over that span at tt and by 1.32 %
at the fast corner (mirror_dc). converter_temp_shift gave 2.54 C at tt,
0.93 C at slow and 6.34 C at fast.

The fast units and the half leg carry none of the fine ramp's noise, so
they were shortened: the fast units to w=0.5u l=18u and the half leg to
w=1u at l=33u and l=35u, 122 um2 against 1016 um2. The fine ramp current
now falls by at most 0.17 % at tt and 0.66 % at fast, and moves by less
than 0.03 % at slow (mirror_dc).

16.2 Short units carry more current
-----------------------------------

The first short units, w=0.5u l=16u for the fast units and w=0.5u at
l=15u and 16u for the half leg, kept the long units' W/L but not their
current: the fast ramp ran 15.7 % steep and the half leg carried
31.7 nA against 25.9 nA at tt (ramp_start copy, fast_dc), which would
have moved the comparator's bias. The fast units at l=18u run the fast
ramp 1 to 13 % above the long units' over the corners and temperatures,
and the half leg at w=1u stays within 3.3 % of its old current
(fast_dc). The fast ramp's slope at tt is 0.0255 V/us against 0.0242,
and the fine range draws 661 nA from VDD against 637 nA, since the fast
units run into their dump switch there.

16.3 Diode and fine units kept long
-----------------------------------

At w=1.25u l=40u for the diode and the fine units, with the short units
of section 16.2, the fine ramp current fell by at most 0.07 % at tt and
0.26 % at fast (mirror_dc). The noise bench at fast then gave a ramp flicker share
of 0.038 C against 0.023 C and a reading noise of 0.141 C against the
row's 0.14 C, so the diode and fine units keep l=64u. Their 768 um2 of
gate now set most of the leakage that is left.

16.4 Load of the comparator input on the ramp
---------------------------------------------

The rest of the slope's change comes from the ramp node. In the probe
runs at tt with the diode and fine units at l=40u and the short units
at l=16u, the fine cascode
delivered 99.86 nA at -40 C and 99.76 nA at 125 C, but the plates
received 99.37 nA and 99.07 nA. The comparator's INM input took
0.27 nA at -40 C and 0.54 nA at 125 C of the difference, averaged from
12 to 32 us. Along the ramp it took 0.57, 0.24, 0.04 and 0.08 nA at
0.03, 0.12, 0.25 and 0.37 V at -40 C, and 0.60, 0.54, 0.31 and 0.13 nA
at 125 C. The load is gate charge drawn mostly near the ramp's foot,
and it reaches higher up the ramp when hot. The fast
cascode's drain took 0.06 nA at -40 C and gave 0.03 nA at 125 C, which
offsets a third of it. The plates' own coefficient adds 0.06 % of
capacitance over the span. The comparator is unchanged here.

16.5 Replica of the leak into the ramp
--------------------------------------

A replica of the leak was tried in mirror_dc: 2 to 4 lv units with
source, drain and well on VDD and the gate on a node that an hv device,
gated from the IREF pin, feeds into RAMP. The replica's gate sat 0.21 V
above mirror_g at -40 C and 0.07 V at 125 C, so its leak grew far faster
with temperature than the mirror's: with 2 units the fine ramp current
moved by -0.04 %, +0.03 % and +0.29 % at 15, 70 and 125 C against
-40 C at tt, and by +0.38 % at 125 C at fast, and with 3 units the DC
run at tt gave a ramp current 4.2 % low at -40 C. It was not built.

16.6 Figures
------------

The following table gives each bench's figure before and after the
change, from signoff sim at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, before / after
     - tt
     - slow
     - fast
   * - converter_temp_shift (C)
     - 2.54 / 1.64
     - 0.93 / 0.73
     - 6.34 / 3.58
   * - reading_noise (C rms)
     - 0.1201 / 0.1203
     - 0.1055 / 0.1057
     - 0.1378 / 0.1378
   * - flicker_noise (C rms)
     - 0.0706 / 0.0706
     - 0.0660 / 0.0660
     - 0.0764 / 0.0765
   * - supply_shift, line bench (C)
     - 0.680 / 0.686
     - 0.697 / 0.702
     - 0.808 / 0.832
   * - trimmed_error, model (C)
     - 1.48 / 1.52
     - 1.57 / 1.50
     - 1.69 / 1.81
   * - remote_trimmed_error_c, model (C)
     - 2.91 / 2.09
     - 1.73 / 1.55
     - 6.42 / 3.82
   * - IREF pin, ramp_start copy, fine range (V)
     - 0.347 / 0.347
     - 0.1147 / 0.1145
     - 0.607 / 0.605

converter_temp_shift stays above 1 C at tt and fast and is listed as
pending. trimmed_error_stretch at tt, 1.5 C, is now missed by 0.02 C.
The ramp_start figure linearity_fine_pct, whose windows run past the
comparator's crossing, moved from 0.23 % to 0.47 % at tt and from 6.7 %
to 2.5 % at slow.

17 Remote channels on the whole circuit
=======================================

Figures in this section come from signoff sim runs of model_error,
channel_switch_up, channel_switch_down and remote_supply, with the PTAT
cores extracted and the other blocks on their schematics, and from copies
of channel_switch_up's run deck cut to its first 7 or 8 us.

17.1 Converter temperature seen by the model
--------------------------------------------

The model's first remote run, with the converter's temperature taken apart
from the core's, gave remote_trimmed_error_c of 2.99 C at tt against
2.5 C, with the converter at -40 C and the core at 109 C (model_error,
before the sense mux). The fine ramp's slope from the model's block runs
falls from 6073.6 V/s at -40 C to 6043.4 V/s at 125 C, -0.5 %, while the
comparator's delay moves by 8 ns and the ramp's start by 0.17 mV. A DC
sweep of the ramp with RAMP held at 0.3 V put most of it in the diode
leg, which carried 198.3 nA of IREF's 200 nA at -40 C and 197.5 nA at
125 C: the lv mirror gates' tunnelling current flows into the mirror's
gate line and is taken from the diode. Section 16 gives the change that
followed and what is left of it.

17.2 Sparse solver on three cores
---------------------------------

The first run of channel_switch_up at tt had not finished after 21
minutes of one core. Its deck holds three extracted cores, and SPARSE
took 503 s of CPU for the first 8 us, against 58 s with KLU for the same
deck. Every whole-circuit remote bench now solves with KLU.

17.3 Time step at the fast corner
---------------------------------

Both channel-switch decks stopped at the fast corner with 'timestep too
small', first on vdd_pin behind the bench's 1 Ohm supply, then, with
1 pF of decoupling on the analog rail, on core 0's start-up node x and
vcn, at the clock edge where the woken core's START falls (4.75 us and
5.45 us). SPARSE stopped at the same edge. Core 0 sleeps then, with x
held by MPD_X against the old kick. With the wake kick on its own node xk
and the decoupling kept, both decks run through at the fast corner.

17.4 Logic share of the remote supply
-------------------------------------

remote_supply's own deck took 40 s at tt with KLU, and the logic's share
from the gate netlist on transistors, the same post as the conversion
bench's, took 9.6 minutes after it. remote_supply_current is therefore
judged at tt only, as the specification judges the supply current, and
read 29.48 uA there: 14.34 uA of analog blocks and crossing cells with
core 1 converting and three cores asleep, and 15.14 uA of logic.

17.5 KLU's operating point in the sweeps
----------------------------------------

In the first whole run of signoff/thermometer.toml after the sense mux, the
four-channel logic and the shorter ramp units were merged, fast_sweep and
model_fit at tt ran past their 30 minutes: the fast conversion at -25 C
never ended in either. With KLU that deck's operating point failed gmin
and source stepping, and the transient fallback did not finish in 400 s
of a scratch rerun; gshunt of 1e-14 S did not help, nor did an operating
point from SPARSE before the switch to KLU. With SPARSE the operating
point converges at once and the run gives code 119 in 33 s of CPU. The
single-conversion deck of the sweeps therefore solves with SPARSE again,
at about 1.6 times the CPU time that KLU took in its runs.

18 Run time, restart, fast wake and sleep current
=================================================

Figures in this section come from signoff sim runs of one bench at one
corner, with the CPU time that each ngspice run prints of itself
(doc/bench_times.py), and from scratch runs of copies of the restart and
wake decks with the core extracted, unless they name the schematic.

18.1 CPU time of a run
----------------------

bench_times.py read each run's time from its files' stamps, which give
wall time: in the clean-clone CI run of commit 8aac9ad they summed to 411
minutes against 219.6 minutes of user time, because runs outnumbered the
cores. ngspice's rusage does not help in this build: it prints elapsed
time and labels it so. Every deck now ends its control block with rusage
and with benches/cpu_time.py, which ngspice's shell command runs and which
prints the ngspice process's own user and system time from the kernel's
account. A scratch deck printed 1.91 s from rusage and 1.78 s from
cpu_time.py alone, and 3.79 and 3.83 s from rusage against 1.79 and 1.82 s
from cpu_time.py when two copies shared one core. bench_times.py reads that
line from every run.log below a spec folder, and the wall time of the
longest run from rusage's line.

18.2 KLU in the transient decks
-------------------------------

With KLU (``option klu`` in the control block) the fast_sweep point at
tt and 20 C took 12.8 s of CPU against 29.0 s with SPARSE. The table gives each bench's CPU
minutes for one run at tt before, with SPARSE and the earlier decks, and
after, with KLU where it is used and the halts of section 18.3 (signoff
sim, one bench at a time, doc/bench_times.py). CPU time on the shared
machine varies by about 10 % between equal runs: the conversion bench's
post, unchanged, read 5.56 and then 5.01 minutes.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 56

   * - Bench
     - Before
     - After
     - Change
   * - conversion
     - 7.4
     - 6.0
     - deck 1.87 to 0.95 with KLU and the halt; post on SPARSE
   * - fast_sweep
     - 4.4
     - 2.7
     - KLU
   * - fine_span
     - 6.5
     - 4.5
     - KLU
   * - model_fit
     - 5.4
     - 3.9
     - KLU in its conversions
   * - powerup
     - 5.2
     - 2.6
     - 3.9 with KLU alone, then the halt
   * - wake
     - 4.2
     - 3.9
     - KLU, with the fast range's 200 us added
   * - restart
     - 0.6
     - 0.2
     - KLU
   * - line
     - 1.0
     - 0.7
     - KLU
   * - pd_current
     - 2.7
     - 4.1
     - SPARSE, the second transient of section 18.7 added
   * - startup, model_error, noise
     - 1.6
     - 1.6
     - SPARSE

KLU gave the same figures: the codes of fast_sweep and fine_span at
every temperature at tt, the rows of both sweeps, model_fit, conversion,
powerup, line and wake at tt, slow and fast as in the CI run of commit
8aac9ad, and restart_start_us of the old core, 4.02253 against 4.02252 us
at tt. It did not help everywhere. The startup bench, two cores over
200 us, took 31 s against 28 s in one pair of runs and its samples 4.0
against 4.4 minutes in another, within the spread, so it keeps SPARSE.
The model's ramp_compare runs took 7.4 s either way, and with KLU the
trimmed error at the fast corner read 1.7629 against 1.7625 C, so they
keep SPARSE too. noise and core_dc run .noise, and pd_current and the
conversion bench's post run the gate netlist, whose operating point KLU
does not find (section 13.8), so they keep SPARSE as well.

The nominal figures were unchanged, but three mismatch spreads moved
after the core gained three devices: untrimmed_spread 5.04 against 6.51
codes, supply_shift_mismatch 0.667 to 0.680 C against 0.653 to 0.686 C,
and startup_idle_mismatch at the fast corner 0.495 to 0.633 nA against
0.52 to 0.56 nA. The core's devices come first in the netlist, so new
devices there probably change every later device's draw in a sample; the
old core's samples were not rerun with KLU, so this is not proven. The
model's trimmed error at tt moved from 1.40808 to 1.40767 C with SPARSE
between the two cores, and reads 1.7625 C at the fast corner against
1.77 C in the CI run.

18.3 Runs halted after their last VALID
---------------------------------------

The conversion deck ran to 134.5 us whatever the code; it now halts at
30 us, then where the fine conversion's VALID rises, and goes on for three
clocks past the fall that its measures read, as single_conversion.sp
does. At tt the fine VALID rises at 92 us. The powerup deck ran to 330 us
after ENABLE; it now halts the same way after its third VALID. Both give
the same codes and figures (signoff sim conversion and powerup).

18.4 Length of CI
-----------------

The benches that CI runs took 125.0 CPU minutes in single-bench runs
at every corner with their samples (README, section 3), against 219.6
minutes of user time for the whole clean-clone CI run of commit 8aac9ad.
The planted faults rerun model_error, restart and startup at three
corners (about 6 minutes), and the flow, the core's sign-off and the
unit tests add about 7 more, so the whole run should take about 140 CPU
minutes, under 18 minutes of the 8 cores plus the package installation.
Its longest run is the conversion bench's nominal run with its post, 5.0
minutes of wall time. CI was not run here.

18.5 Restart after sleep with START
-----------------------------------

The restart with START took 4.73 us at the slow corner in the CI run of
commit 8aac9ad, and up to 4.83 us over ten samples there, against 5 us.
A copy of the restart deck that probes the core's inner nets showed the
sequence at the slow corner. MKICK lifted x to 0.45 V 0.45 us after PD's
fall, through the 0.6 pF of CS. MS3 then pulled the PMOS gate line a to
0.49 V against its final 0.62 V, the current through R rose to 3.3 times
its final value, vcn rose to 1.0 V and MS4 held vcp near 0 V. MS5 let go
only after b had overshot its final value, and the loop then took 2.5 us
to recover from that state, vcp last. The filter plays no part: the
figure is the current through R, and V_TEMP settles later, during the
wake's 37 us.

Scratch runs of a parameterised copy of the core, on the schematic,
sized the kick at the slow corner. A narrower MS3 lowered the overshoot
(1.6 times at 0.3 um), a wider MS5 let go nearer b's final value, and a
wider MKICK started the kick sooner. On x itself (MS3 0.3 um, MS5 15 um,
MKICK 0.45 um) the restart at the slow corner fell to 3.33 us on the
extracted core, but MS3 is also the power-up kick, and core_settling rose
from 2.77 to 4.74 us at the fast corner and from 3.29 to 4.57 us at the
slow corner (startup, extracted core).

The wake kick therefore has its own node xk. MKICK lifts xk, MS3K (0.3 by
1 um) and MS4K (1 by 1 um) pull a and vcp, MS5 (4.5 by 3 um) and MS6
release xk once b has risen, and MXK (1 by 0.45 um, gate START_N) holds xk
low while START is low. x keeps MS1 to MS4 and CS for the power-up and
the brownout. MXK also removes a bump of the kick on x: when START fell,
MS6 let go about 0.1 us before the level shifter turned MKICK off, and
with MKICK at 0.6 um x rose to 0.1 V and the current, within 2.3 % of its
final value, left its 1 % band for another 1 us (probe, slow). At the
fast corner the kick on xk lets go early, with b 10 % below its final
value, and the current creeps up from 0.8 of its final value for 2.5 us.
A narrower MS5 lets go later at both corners, and 4.5 um balanced them on
the schematic: 1.88 us at the slow corner and 2.91 us at the fast corner,
against 2.71 and 3.15 us at 6 um.

On the extracted core restart_time reads 3.28, 3.31 and 3.29 us at tt,
slow and fast, and restart_time_mismatch 3.28, 3.54 and 3.29 us over ten
samples at each corner (signoff sim restart). restart_time_brownout reads
1.04, 2.73 and 1.76 us, with the bench's VDDSU steady (section 13.5). The
power-up is as before: core_settling reads
1.76, 3.15 and 2.79 us and startup_idle_current 0.0035, 0.0000045 and
0.54 nA (signoff sim startup), and 0.99 nA at the fast_wcs crossing
outside CI (signoff sim benches/crossings.toml startup), as in section
13.9. The core is 195.0 by 218.2 um (42550 um2), 0.8 um
wider for the trunk of the new net xk, and signoff/ptat_core.toml ends
SIGNOFF PASS. The planted fault start_unconnected still fails
restart_time, with 43.6 us at tt (signoff sim restart on a patched copy).

18.6 First fast code after a wake
---------------------------------

The wake bench now ends on the fast range: RANGE turns fast while the IP
sleeps for 100 us, and the row wake_fast_code_spread compares the first
fast code after that wake with the next fast conversion. It reads 0, 0
and 1 code at tt, slow and fast (codes 151, 131 and 179 against 151, 131
and 178; wake bench). The bench's CPU time stays below its earlier 4.2
minutes at tt with the new segment, since it runs with KLU: 3.9, 3.9 and
3.8 minutes at tt, slow and fast.

A scratch deck of the fast range alone, 100 us asleep at the fast corner,
saved V_TEMP, VBP, the ramp and the ramp mirror's gate. Its first crossing
after the wake came 17.903 us after the release against 17.849 us in
steady conversions, 54 ns later, and the count passed one more clock
edge. V_TEMP at that crossing stood 66 uV below its steady value, which
alone would move the crossing earlier, and VBP within 0.1 mV of its
steady value. The ramp itself was slow: 93 uV behind the steady ramp
0.5 us after the release and 1.5 mV behind at the crossing, its deficit
growing ever more slowly, as from a ramp current that starts about 0.6 %
low and recovers over several microseconds.

The mirror gate mirror_g of ramp_gen shows the cause. The fast leg's
drain fast_s falls from 1.03 to 0.31 V at each reset, when its dump switch
takes the leg's current, and rises back at the release, and both steps
couple into mirror_g through the output devices' gate-drain capacitance.
Between steady fast conversions the reset leaves mirror_g 0.9 mV low
(0.88206 against 0.88298 V) and the release's step lifts it back towards
its ramp value. After a reset of 137 us the first step has decayed, and
the release lifts mirror_g 0.6 mV above its ramp value (0.88360 V), so
the PMOS mirror delivers less current until the gate settles. On the
fine range the crossing comes 42 us or more after the release, when the
gate has settled, and the first fine code equals the steady one.

Neither the core nor the wake kick bears on it, so nothing was changed
for it. A cure lies in the ramp generator (a dump that holds fast_s near
its ramp voltage, or a mirror gate that sees no step) or in the logic (a
fast ramp discarded after a wake, about 20 us), and the row stands at its
limit of one code at the fast corner.

In the CI run of commit 5e57661 the row reads 0, 1 and 0 codes at tt, slow
and fast, and the code that differs is one low: 127 against 128 at the
slow corner. A copy of the wake deck at that corner, saving V_TEMP and the
ramp, put the first fast crossing 12.77 us after its release against
12.83 us for the next one. V_TEMP stood at 288.40 mV there against
290.15 mV at the next crossing, since the fast crossing comes about 50 us
after PD falls and V_TEMP still settles from 0 V; the first ramp ran
0.27 mV behind the next one 5 us after the release, which took back part
of it.

18.7 Sleep current after the sleep settles
------------------------------------------

pd_current reads its window 2 to 3 us after the IP falls asleep, while the
sleeping analog nodes still drift. A second transient in the same deck,
from the same operating point, gives the logic ten clocks to fall asleep
and then runs to 20 ms with steps of up to 100 us. It prints the analog
share (VDD and the crossing cells) and the logic's share averaged from 19
to 20 ms. The table gives both against the window's figures (signoff sim
pd_current), in uA.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Figure
     - tt
     - slow
     - fast
   * - Analog share, 2 to 3 us asleep, CLK running
     - 0.731
     - 0.723
     - 1.067
   * - Analog share after 20 ms asleep, CLK stopped
     - 0.654
     - 0.646
     - 0.929
   * - Logic's share, 3.5 to 4.5 us asleep, CLK stopped
     - 0.025
     - 0.0016
     - 4.303
   * - Logic's share after 20 ms asleep, CLK stopped
     - 0.025
     - 0.0013
     - 4.303

The analog share falls by about 11 % at tt and slow and 13 % at the fast
corner; the logic's leakage does not move. The second transient costs
about 1.5 minutes of CPU at each corner, a window of 20 ms of the gate
netlist at 10 ns steps being out of the question, and the first window
is unchanged (1.26, 1.09 and 6.54 uA).

18.8 Third attempt at pd_current at the fast corner
---------------------------------------------------

The row needs 2 uA with CLK running at ff, 125 C and 1.32 V. There the
logic draws 5.47 uA, of which 4.30 uA is leakage and 1.17 uA the part that
the free-running clock net, the clock gate and the PD flops switch, and
the analog blocks draw 1.07 uA in the row's window and 0.93 uA settled
(section 18.7). A logic that leaked nothing would still read 2.24 uA in the
window, so no change of cells alone brings the row under its limit.

The cell library has one threshold flavour, so lower-leakage cells of the
same kind do not exist. The drive strengths were tried instead: a copy of
the gate netlist with the two sg13g2_buf_8, the sg13g2_mux2_2, the
sg13g2_nor3_2 and the sg13g2_a21o_2 replaced by their smallest sizes,
with the same pins, read 6.34 uA at the fast corner against 6.54 uA, and
4.10 uA of logic leakage with CLK stopped against 4.30 uA (scratch copy of
pd_current). The two buffers drive nets of high fanout, one of them the
counter's lowest bit, so the flow's timing would have to accept them; flow/ and rtl/ are outside this
change, so the cut stands as a proposal with that figure.

The library's own leakage at its nearest corner (ss, 125 C, 1.08 V)
ranks the 132 cells: the 34 sg13g2_dfrbpq_1 flops carry 57 % of the sum,
the eleven sg13g2_mux2_1 8 % and the two sg13g2_buf_8 5 %. A latch
(sg13g2_dlhrq_1) leaks 23 % less there than the flop, and the ten flops
of CODE could share the counter's, so fewer or smaller storage cells
could remove roughly a fifth to a third of the logic's leakage, an
estimate from the library, not a run, which would leave about 3 uA at the
fast corner. The ramp's bias legs, 0.64 uA of the analog share at the
fast corner, run on purpose, so that the mirror gate and VBP need not
settle again at a wake (finding P4).

pd_current at the fast corner is therefore out of reach in one logic
supply domain: the best figure is 6.34 uA (proposed cell sizes), against
6.54 uA as built. A switched logic supply, with CODE and the flags held in
a retained domain, is what would close it. The row stays in
signoff/pending.

17.6 Operating points of converter_temp_shift at tt
---------------------------------------------------

In the same whole run, converter_temp_shift took 15.1 minutes of CPU at
tt against 2.2 and 1.8 at slow and fast. Its run log at tt shows gmin and
source stepping failing twice with KLU and two transient fallbacks of
200 us before the transients at the four die temperatures; the figures
of the run are those of the single-bench runs. The bench was left on KLU
for the CI run of this change; the operating point at tt is the place to
look first when its time is cut.

19 Supply steps over the temperature range
==========================================

The line bench steps VDD alone, with VDDD at the corner's value, at the
corner's own temperature. A chip that feeds both supplies from one rail
moves them together, and the shift grows toward 125 C at the slow
process, which none of the three corners reaches. The line_range bench
therefore steps VDD alone and both supplies together, at the corner's
temperature and at the far end of -40 to 125 C (both ends at tt), and the
row supply_shift_range holds the worst case. Before the fix it read 0.90,
1.06 and 0.95 C at tt, slow and fast, each at 125 C with both supplies
(signoff sim line_range on commit 7e89546, which added the bench to the
circuit as it was, core extracted).

19.1 Cause
----------

At ss and 125 C the fine crossing moved by 216.9 ns with both supplies,
1.06 C at 204.2 ns/C. Scratch copies of the bench's deck with the core's
schematic, which give the bench's figure within 0.2 ns, split it in
three.

1. V_TEMP rose by 1.02 mV, 184 ns. MN1's drain rose 8.8 mV: 5.0 mV through
   vcn, because the replica source MPN (w=24u l=2.8u) carried 1.6 % more
   current with 0.24 V more across it, and the rest through MNC1's finite
   gain. The lv NMOS changes its current by about 0.014 % a millivolt of
   drain voltage there almost whatever its length (3.3 % at l=20u and
   2.7 % at l=60u from 0.29 to 0.52 V), and V_TEMP follows MN1 about 1.5
   times, once through the copy of MP1's current and half again through
   the loop.
2. The ramp started 0.19 mV lower, 34 ns. 0.09 mV of it followed VDDD,
   the reset switch's channel charge, which grows with its gate swing.
   0.10 mV followed VDD: at the release the fine mirror's current first
   lifts its drain node from the dump level, a V_SG above VSS, to its
   running level, a fixed drop below VDD, about 7 fF over a swing that
   grows with VDD.
3. The comparator answered 3.3 ns sooner.

19.2 Fix
--------

MPN is a whole pair unit (w=48u l=5.6u ng=4), drawn beside MPO in the top
pair row. At ss and 125 C its current now rises 1.1 % for the step, vcn
3.7 mV, and V_TEMP 0.192 % against 0.215 % (core_line scratch runs,
schematic). A dummy switch of half the reset switch's width, on RST_N
with drain and source on RAMP, takes back the switch's channel charge, so
the crossing moves 5.1 ns with VDDD instead of 13.6 ns there. The part of
the ramp's start that follows VDD stays. The table gives line_range after
the fix, VDD alone and both supplies, from signoff sim runs of the bench
with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 18 18 22 22 20

   * - Corner
     - Temperature
     - VDD alone (C)
     - VDD and VDDD (C)
     - Before, both (C)
   * - tt
     - 27 C
     - 0.609
     - 0.639
     - 0.787
   * - tt
     - -40 C
     - 0.536
     - 0.562
     - 0.707
   * - tt
     - 125 C
     - 0.696
     - 0.731
     - 0.904
   * - slow
     - -40 C
     - 0.635
     - 0.664
     - 0.796
   * - slow
     - 125 C
     - 0.895
     - 0.918
     - 1.062
   * - fast
     - 125 C
     - 0.700
     - 0.740
     - 0.947
   * - fast
     - -40 C
     - 0.473
     - 0.501
     - 0.656

Four other changes were tried on scratch copies and left out. An hv
cascode on the vcp replica's sink, gate on vcn, took the core's figure
only from 0.192 to 0.186 % at ss and 125 C, while the replica current fell
by 17 % and moved vcp and the pair's drain balance. hv devices for MNC1
and its replica put vcn near 1.0 V and MPN in triode (0.6 to 2.4 %). A
cascode on MN2's side, gate on vcn, had only 0.11 V across it with b at
V_GS(MN2), so MN2's drain did not follow vcn (0.03 to 0.20 %, spread over
the corners). A fine cascode of half the width cut the ramp's VDD part by
a third but moves the fine leg's V_SD off the diode leg's.

19.3 Other figures
------------------

In core_dc at tt, slow and fast the core alone now moves V_TEMP by 0.179,
0.207 and 0.204 % (0.201, 0.233 and 0.235 % before), V_TEMP at 27 C is
0.5 mV higher, and the residual after the 0 and 85 C trim is 0.771, 0.827
and 0.935 C (0.735, 0.826 and 0.883 C). The core settles in 1.99, 3.40
and 3.11 us against 1.76, 3.15 and 2.79 us (signoff run
signoff/ptat_core.toml). With MPN moved the core is 194.0 by 218.2 um,
42343 um2.

With the new MPN the operating point at ss, -40 C and VDD 1.32 V failed
gmin and source stepping under the line decks' shunt of 1e-14 S, and the
transient fallback ran for over ten minutes without ending. Both line
decks now take 1e-12 S, which converges at every temperature and supply
they run and moves shift_c by 0.004 C at the fast corner.

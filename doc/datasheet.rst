.. ===========================================================================
.. datasheet.rst   SG13G2 slope thermometer
.. ===========================================================================

=============================
SG13G2 slope thermometer
=============================

1 Description
=============

The thermometer converts die temperature to a digital code by timing a
linear ramp against a voltage proportional to absolute temperature. It is
built in IHP SG13G2 from MOS devices, polysilicon resistors and MIM
capacitors, and it uses no bipolar device. It runs from 1.08 to 1.32 V over
-40 to 125 C. From a 10 MHz clock it gives a 10-bit code in 102.4 us on its
fine range or an 8-bit code in 25.6 us on its fast range. The host trims the
code off-chip with a gain and an offset taken from readings at 0 and 85 C.

A subthreshold MOS PTAT core sets a current of n_sf·Vt·ln(8)/R, and a
cascoded copy into an rppd load with a series rhigh segment gives V_TEMP,
filtered by a 50 pF MIM capacitor. A cascoded PMOS mirror from the host's
200 nA reference charges a 16.3 pF MIM capacitor with 100 nA (fine range) or
400 nA (fast range) from the level of its reset switch. A PMOS-input
two-stage comparator flips when the ramp passes V_TEMP, and the control
logic counts 10 MHz clock edges until then. A power-down pin, PD, stops the
core, the comparator and the logic's clock between readings, and the first
code after a wake is a good one (section 3.4). The same converter serves
three more cores at hotspots of the chip through a sense mux (section 3.5).

The PTAT core is drawn (194.0 um by 218.2 um, 42343 um2, most of it under
its filter plates). The transistor benches simulate its extracted netlist
(capacitance only) for channel 0 and for every remote core, with the sense
mux, the ramp generator and the comparator on schematics with estimated
wire loads, and the control logic as RTL in d_cosim. The error
after trim comes from the behavioural model in model/, which takes its
parameters from runs of the same blocks at the same corner. Each table and
each figure drawn from runs names its bench, its run and whether it comes
from the model, the schematics or the extracted layout.

1.1 Block diagram
-----------------

The diagram below shows the blocks and the pins that reach them, with the
three remote cores that the sense mux serves. It is drawn by
doc/plot_blocks.py. The ramp generator also biases the comparator (VBP).
The nets between the control logic and the analog blocks pass kit cells
powered from VDDD: RAMP_RST, RAMP_FAST, PD_A, PD0, START0, SEL0 to SEL3 and
CMP each an sg13g2_buf_1, and the inverses of RAMP_RST, PD_A (AWAKE),
START0 and SEL0 to SEL3 each an sg13g2_inv_1. A remote core's PDk and STARTk
cross in the same cells beside that core, on its own ground. In the analog
blocks they drive NMOS gates only, or level shifters with no static path.

.. image:: block_diagram.png

2 Pins
======

The IP has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - analog supply, 1.08 to 1.32 V
   * - VDDD, VSSD
     - supply
     - logic supply, 1.08 to 1.32 V, independent of VDD
   * - IREF
     - current
     - 200 nA drawn out of the pin by the host, output resistance at least
       10 GOhm, pin voltage 0.1 to 0.75 V
   * - CLK
     - input
     - 10 MHz conversion clock, rising edges used
   * - RST_N
     - input
     - reset of the logic, active low, asserted at once and released on the
       second rising CLK edge after RST_N rises
   * - ENABLE
     - input
     - converts continuously while high
   * - PD
     - input
     - 1 powers down: core, comparator and logic clock off, CODE and
       flags held, VALID low; 0 wakes. Logic supply domain, passes a
       two-flop synchroniser
   * - RANGE
     - input
     - 0 fine (10 bit, 102.4 us), 1 fast (8 bit, 25.6 us)
   * - CH[1:0]
     - input
     - channel of the next conversion, registered with RANGE, when ENABLE
       rises and when PD falls; 0 is the core inside the macro
   * - CODE[9:0]
     - output
     - last code, held until the next VALID; the fast range in CODE[7:0]
       with CODE[9:8] at 0
   * - VALID
     - output
     - one-clock pulse with each new code
   * - OVERFLOW, UNDERFLOW
     - output
     - flags of the last code, held with it
   * - CODE_CH[1:0]
     - output
     - channel of CODE and its flags, held with them
   * - VTEMP
     - analog out
     - test point of channel 0's V_TEMP, high-impedance load only
   * - VTEMP1 to VTEMP3
     - analog in
     - V_TEMP of each remote core, from its filter, routed between shields on
       that core's VSS (section 3.5)
   * - VSNS1 to VSNS3
     - analog in
     - ground sense of each remote core, a wire from its R_L foot and filter
       plates
   * - PD1 to PD3, START1 to START3
     - output
     - sleep and wake of each remote core, logic supply domain, crossing into
       the core's ground in kit cells beside it

3 Operation
===========

3.1 Conversion
--------------

While ENABLE is high the logic repeats conversions. Each conversion starts
with RAMP_RST high for 16 clocks, and RANGE is registered on the first of
them. RAMP_RST then falls on a clock edge, and the count starts at 0 two
clocks later, so that the two-flop synchroniser of the comparator output
cancels. The counter advances on every clock while the synchronised
comparator output is low. Its first high latches the count into CODE and
pulses VALID for one clock, and the next conversion starts on the same edge.

A conversion therefore takes CODE + 19 clocks: the 16 clocks of the reset
phase, the two synchroniser clocks and CODE + 1 counted clocks. A fine code
of 601, the reading at 27 C at tt, comes every 62.0 us. The longest conversion,
which ends in OVERFLOW, takes 104.2 us on the fine range and 27.4 us on the
fast range. The logic bench (logic_sim) checks these clock counts on the
RTL.

A count that reaches full scale (256 or 1024) without a crossing gives
CODE = full scale - 1 and OVERFLOW. A comparator output that is already high
at the first counted clock gives CODE = 0 and UNDERFLOW.

RAMP_RST is held high whenever no ramp runs, in reset and while ENABLE is
low, so a long idle never leaves the ramp charged.

3.2 Transfer and trim
---------------------

The code follows the nominal transfer below, which defines the untrimmed
reading. full_count is 1024 on the fine range and 256 on the fast range.

    code = full_count · 0.480 V · (T + 273.15) / 398.15 / 0.620 V

The untrimmed fine code spreads from part to part by 6.22 codes sigma at
27 C, about 3.4 C (section 4). The host removes that spread by a two-point
trim of each part, in these steps.

1. Hold the die at 0 C, convert 64 times on the fine range and take the mean
   of the 64 codes as code_0.
2. Hold the die at 85 C and take code_85 in the same way. The two trim
   readings must be taken within an hour of each other.
3. Store code_0 and code_85 with the part, and convert every later code to a
   temperature off-chip with the gain and the offset of the line through the
   two points:

       T = 0 C + 85 C · (code - code_0) / (code_85 - code_0)

The mean of 64 conversions lowers the white noise of each trim point by a
factor of 8. The error after trim, which the trimmed_error rows judge
(README, section 1, and section 5.2), comes from the model, and the model
assumes this procedure: the mean of 64 conversions at each point, the two
trim readings within an hour of each other, and a reading taken up to ten
years after the trim. The flicker noise of the blocks wanders over those two
spans, and the model carries that wander in its noise. A trim whose readings
lie further apart, or a reading taken later, is not covered by the model.
The trim and its error are given for the fine range only. The fast range
can be trimmed in the same steps, and no row covers its error after trim.

3.3 Power-up
------------

The first conversion should start at least 80 us after VDD reaches 1.08 V,
which is the power-up time of the thermometer. The core's current settles
within 1 % in 1.7 to 3.1 us after VDD reaches 1.08 V, and V_TEMP then
settles through its 50 pF filter to within 0.1 C in 52 to 72 us (startup
bench, sections 4 and 5.4). The comparator's bias line no longer sits
behind an isolation resistor (design notes, section 3.4). The powerup bench
converts three times from the 80 us wait at every corner, and the three
codes agree.

3.4 Sleep and wake
------------------

PD high puts the thermometer to sleep between readings. It passes a
two-flop synchroniser, so the logic sees it on the second rising CLK edge
after it rises. On that edge a conversion in flight is abandoned with no
VALID, the sequencer returns to its idle state with RAMP_RST high, and
PD_A rises. PD_A holds the PTAT core's NMOS mirror gate and its start-up
node low and lifts its PMOS gate line to VDD, and AWAKE opens the
comparator's two foot switches, so that neither block carries current.
Before the next edge the kit clock gate sg13g2_lgcp_1 closes, and only the
synchroniser and the gate stay on the free clock. CODE, OVERFLOW and
UNDERFLOW hold their last values, and VALID stays low. IREF, the ramp's
mirror and the comparator's bias line VBP keep running, so that VBP is
settled when the IP wakes. V_TEMP is not held: R_L drains the filter while
the IP sleeps.

PD low wakes it. On the third rising edge after PD falls the logic clears
PD_A and raises START for 32 clocks. START flips a level shifter inside the
core, on its start-up supply, which pulls the core's gate lines until the
NMOS mirror gate has risen, so that the loop restarts whatever state it
slept in. The wake lasts a fixed 370 clocks from PD's fall to the release
of the first ramp, 37.0 us at 10 MHz, whether ENABLE is high or low, and
conversions follow while ENABLE is high. During the wake the core settles
within 1 % in about 3.3 us, and V_TEMP settles from 0 V through its
filter, within one fine code 38 to 56 us after PD falls. The crossing of
the first ramp comes at least 42 us after its release on the fine range,
so the first VALID after a wake is a good code (section 4, wake rows, and
section 5.5). On the fast range the crossing comes 10 to 18 us after the
release, 47 to 55 us after PD falls, while V_TEMP still settles from 0 V.
The first fast code after 100 us asleep equals the next one at tt and at
the fast corner and reads one code below it at the slow corner, 127
against 128, because V_TEMP stood 1.75 mV below its value at the next
crossing, so the first crossing came 62 ns sooner after its release than
the next one (wake bench in the CI run of section 4, V_TEMP from a copy of
its deck, design notes section 18.6).

One fine reading from PD's fall to VALID takes 37 us plus the conversion,
89.7 us at the slow corner and 97.1 us at tt at the temperatures of the
corners. At tt the analog blocks draw 14.8 uA on average over that reading,
and with the logic's 15.1 uA of the conversion bench the reading takes about
30.0 uA for 97.1 us at 1.2 V, 3.5 nJ. At one reading a millisecond, with
1.45 uA asleep for the rest (pd_current), the average current at tt is
about 4.2 uA, against 30.2 uA converting continuously. The analog blocks
draw 11.5 uA at the slow corner and 20.3 uA at the fast corner over their
reading; the logic's share is taken at tt only. These figures come from
the wake, conversion and pd_current benches of the CI run of section 4.

A host that stops IREF while the IP sleeps and restarts it as PD falls
gets a first fine code equal to the steady one at the slow corner, 524, as
does a host that restarts it 60 us before PD falls (wake bench, ``--at
iref_asleep=0`` and ``--at iref_asleep=0 --at iref_lead=60``, outside CI,
on the circuit of the CI run). The ramp mirror's gate must still slew and
settle again after such a sleep, and an earlier revision read one code
low when IREF restarted as PD fell, so a host that stops IREF restarts it
at least 60 us before it lowers PD, and its wake, counted from IREF's
restart, lasts about 97 us to the first release.

3.5 Remote sensing
------------------

The converter serves four PTAT cores. Channel 0 is the core inside the
converter's macro. Channels 1 to 3 are ptat_core macros placed at hotspots,
each with its own R, R_L and 50 pF filter, so that the rppd and rhigh
coefficients cancel where the core sits. Each remote core is joined to the
converter by two lines, VTEMPk from its filter and VSNSk, a ground-sense
wire from the foot of its R_L and its filter plates, and by its PDk and
STARTk lines from the logic, which cross into the core's ground in kit
cells beside it.

The sense mux passes the selected VTEMPk to the comparator's input and the
selected VSNSk to GND_SEL, which carries the bottom plates of the ramp
capacitor and the foot of its reset switch. The ramp therefore starts and
rises on the selected core's ground through the whole conversion, and a
difference between that ground and the converter's VSS, or a change of it
after the release, moves the crossing little (ground_shift row). Each
V_TEMP switch is a T-switch of two lv NMOS whose middle node is held on a
guard, a copy of VTEMP_SEL from two followers, while the channel is off, so
that the three off channels leak next to nothing into the selected core's
R_L whatever their lines hold (mux_leakage_shift row). The ground-sense
switches are hv NMOS of about 0.7 kOhm, in which the ramp's current drops
a near-fixed 0.1 mV that the trim removes.

CH selects the channel of the next conversion. It is registered with RANGE
at the start of each conversion, when ENABLE rises and when PD falls. Only
the registered channel's core is awake; the logic holds every other core
asleep with PDk high, and its filter drains. A change of CH sleeps the old
core and wakes the new one with STARTk before the reset phase, so the first
conversion on a new channel starts 37.0 us after the change is registered,
as after any wake. A host that changes CH while the IP sleeps gets one wake
when PD falls. CODE_CH gives the channel of CODE and its flags. After
RST_N every core runs, as channel 0 does, until the first registration of
CH sleeps the others, so the first conversion after reset needs no wake on
any channel once the power-up wait of section 3.3 has passed.

The routing of a remote core's lines must keep to these rules, which the
remote rows hold.

1. VTEMPk and VSNSk are each at most 2 mm of Metal2 at least 0.2 um wide.
2. VTEMPk runs between shields on its core's VSS, VSNSk being one of them,
   with ground above and below.
3. The capacitance from any switching net to VTEMPk is at most 10 fF in
   all along the line (coupling_shift row, a 10 MHz VDDD aggressor).
4. The core's VSS sits within -30 to +30 mV of the converter's VSS, and may
   move by 30 mV during a conversion (ground_shift row).
5. An unused channel has VTEMPk and VSNSk tied to VSS and its PDk and
   STARTk left open.

The host scans the channels by changing CH between conversions. A scan of
the four channels on the fine range takes four wakes and four conversions,
about 0.6 ms. Each channel is trimmed on its own, with the steps of section
3.2 taken on that channel and the die uniform, and the host keeps code_0
and code_85 for each channel. The converter's own temperature then moves a
remote reading only through the ramp and the comparator, which
converter_temp_shift and the model's remote_trimmed_error hold (section 4).

3.6 Host rules
--------------

The host must keep to these rules.

1. ENABLE low aborts the running conversion at the next clock, and no VALID
   follows the aborted conversion. A host that pulses ENABLE for a single
   reading must hold it high until VALID.
2. RANGE may change only while ENABLE is low. Every VALID code then belongs
   to the range that was set when ENABLE last rose. CH may change at any
   time; it takes effect at the next registration (section 3.5), and
   CODE_CH names the channel of each code.
3. ENABLE, RANGE and CH reach the logic's flops without a synchroniser, so
   the host drives them from the CLK domain. Each may change from a rising CLK
   edge until 60 ns after it, and must then hold until the next rising
   edge. The logic flow times them against exactly that window at the slow
   and fast corners (logic_flow).
4. The first conversion should start at least 80 us after VDD reaches
   1.08 V (section 3.3). PD does not shorten this wait: the logic cannot
   see VDD rise after VDDD.
5. The host's 200 nA sink must work with the IREF pin down to 0.1 V, which
   it reaches at the slow corner.
6. The trim follows the steps of section 3.2, with the mean of 64
   conversions at each of 0 and 85 C and the two trim readings within an
   hour of each other.
7. PD may change at any time. A PD pulse high over at least two rising
   CLK edges always gives one whole sleep and one whole wake. A pulse that
   spans no rising edge has no effect, and one that spans a single edge
   has either effect, never a partial one (logic_sim).
8. CLK may stop while the IP sleeps, from the third rising edge after PD
   rises, and must run again at least one period before PD falls. The
   wake counts 370 clocks, so its length follows the clock's period.
9. IREF should keep running while the IP sleeps; it counts in the sleep
   current (section 4). A host that stops it follows section 3.4.

4 Characteristics
=================

The table below gives the characteristics at the three corners of the
design as it stands. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, passives wcs) and fast (ff, 1.32 V, 125 C, passives bcs). The typ
column holds the run without mismatch, and min and max hold the extremes
of the mismatch samples where the bench draws them. The last column names
the run and the source. CI is the run of ``make test`` on a clean clone of
commit 5e57661, and signoff sim is ``signoff sim signoff/thermometer.toml
BENCH --corner CORNER`` of a block bench that CI does not run (core_dc and
ramp_start), on the same circuit. The transistor figures come from the
extracted PTAT core with the other blocks on their schematics, the
model's from the model with its own block runs, and the logic's slack from
its routed layout. The rows of the specification are given with their
limits in the README, section 1, from the same CI run, and section 4.1
gives the remote channels' figures.

.. list-table::
   :header-rows: 2
   :widths: 30 6 6 6 6 6 6 6 6 6 7 19

   * - Figure (bench)
     - tt
     -
     -
     - slow
     -
     -
     - fast
     -
     -
     - Unit
     - Run, source
   * -
     - min
     - typ
     - max
     - min
     - typ
     - max
     - min
     - typ
     - max
     -
     -
   * - V_TEMP at -40 C (core_dc)
     -
     - 0.2892
     -
     -
     - 0.2906
     -
     -
     - 0.2862
     -
     - V
     - signoff sim, extracted layout
   * - V_TEMP at 27 C (core_dc)
     -
     - 0.3614
     -
     -
     - 0.3633
     -
     -
     - 0.3579
     -
     - V
     - signoff sim, extracted layout
   * - V_TEMP at 125 C (core_dc)
     -
     - 0.4720
     -
     -
     - 0.4739
     -
     -
     - 0.4686
     -
     - V
     - signoff sim, extracted layout
   * - V_TEMP gain through the trim points (core_dc)
     -
     - 1.099
     -
     -
     - 1.102
     -
     -
     - 1.097
     -
     - mV/C
     - signoff sim, extracted layout
   * - Slope factor n_sf at -40 C (model_error)
     - 1.64
     - 1.66
     - 1.68
     -
     - 1.62
     -
     -
     - 1.70
     -
     -
     - CI, model on extracted layout, 10 samples
   * - Slope factor n_sf at 125 C (model_error)
     - 1.69
     - 1.70
     - 1.72
     -
     - 1.68
     -
     -
     - 1.74
     -
     -
     - CI, model on extracted layout, 10 samples
   * - V_TEMP change for VDD 1.08 to 1.32 V, core alone, at the corner's temperature (core_dc)
     -
     - 0.18
     -
     -
     - 0.21
     -
     -
     - 0.20
     -
     - %
     - signoff sim, extracted layout
   * - Fine ramp slope (ramp_start)
     -
     - 6.08
     -
     -
     - 5.57
     -
     -
     - 6.70
     -
     - mV/us
     - signoff sim, schematic
   * - Fast ramp slope (ramp_start)
     -
     - 25.5
     -
     -
     - 22.7
     -
     -
     - 28.8
     -
     - mV/us
     - signoff sim, schematic
   * - Fine ramp at full count (ramp_start)
     -
     - 0.622
     -
     -
     - 0.569
     -
     -
     - 0.684
     -
     - V
     - signoff sim, schematic
   * - Ramp 100 ns after the release (ramp_start)
     -
     - 0.52
     -
     -
     - 0.66
     -
     -
     - 0.41
     -
     - mV
     - signoff sim, schematic
   * - Ramp generator current with IREF, fine range (ramp_start)
     -
     - 661
     -
     -
     - 650
     -
     -
     - 683
     -
     - nA
     - signoff sim, schematic
   * - Fine code range over -40 to 125 C (fine_span)
     -
     - 476 to 778
     -
     -
     - 524 to 855
     -
     -
     - 425 to 700
     -
     - codes
     - CI, extracted layout
   * - Least fine sensitivity (fine_span)
     -
     - 1.80
     -
     -
     - 1.97
     -
     -
     - 1.64
     -
     - codes/C
     - CI, extracted layout
   * - Fine code at 27 C, untrimmed (conversion)
     - 592
     - 598
     - 609
     -
     -
     -
     -
     -
     -
     - codes
     - CI, extracted layout, 12 samples
   * - Fast code range over -40 to 125 C (fast_sweep)
     -
     - 112 to 189
     -
     -
     - 128 to 213
     -
     -
     - 95 to 163
     -
     - codes
     - CI, extracted layout
   * - Error after trim, bound with 3 sigma of noise (model_error)
     - 1.30
     - 1.38
     - 1.67
     -
     - 1.43
     -
     -
     - 1.58
     -
     - C
     - CI, model on extracted layout, 10 samples
   * - Systematic part of the error after trim (model_error)
     - 0.58
     - 0.65
     - 0.94
     -
     - 0.76
     -
     -
     - 0.79
     -
     - C
     - CI, model on extracted layout, 10 samples
   * - Three sigma of noise after trim, ten years (model_error)
     - 0.72
     - 0.72
     - 0.73
     -
     - 0.67
     -
     -
     - 0.80
     -
     - C
     - CI, model, .noise estimate, 10 samples
   * - Model against transistor fast codes (model_fit)
     -
     - 1
     -
     -
     - 1
     -
     -
     - 1
     -
     - codes
     - CI, model and extracted layout
   * - Reading noise from 1 Hz (noise)
     -
     - 0.120
     -
     -
     - 0.106
     -
     -
     - 0.138
     -
     - C rms
     - CI, extracted layout, .noise estimate
   * - Flicker share of a reading, 1 Hz to 10 kHz (noise)
     -
     - 0.071
     -
     -
     - 0.066
     -
     -
     - 0.076
     -
     - C rms
     - CI, extracted layout, .noise estimate
   * - Crossing shift, VDD 1.08 to 1.32 V with VDDD at the corner's value, at the corner's temperature (line)
     - 0.60
     - 0.61
     - 0.62
     -
     - 0.64
     -
     -
     - 0.70
     -
     - C
     - CI, extracted layout, 6 samples
   * - Crossing shift, VDD alone or VDD and VDDD together from 1.08 to 1.32 V, worst of the corner's temperature and the far end of -40 to 125 C (line_range)
     -
     - 0.73
     -
     -
     - 0.92
     -
     -
     - 0.74
     -
     - C
     - CI, extracted layout
   * - Supply current while converting (conversion)
     -
     - 30.24
     -
     -
     -
     -
     -
     -
     -
     - uA
     - CI, extracted layout and gate netlist
   * - Logic's share of the supply current (conversion)
     -
     - 15.14
     -
     -
     -
     -
     -
     -
     -
     - uA
     - CI, gate netlist on transistors
   * - Core settling from a 10 us supply ramp (startup)
     - 1.84
     - 1.99
     - 2.03
     - 3.24
     - 3.40
     - 3.44
     - 2.79
     - 3.11
     - 3.56
     - us
     - CI, extracted layout, 10 samples
   * - Start-up current once the loop runs (startup)
     - 0.0027
     - 0.0030
     - 0.0034
     - 4.1e-06
     - 4.6e-06
     - 4.5e-06
     - 0.49
     - 0.51
     - 0.56
     - nA
     - CI, extracted layout, 10 samples
   * - V_TEMP within 0.1 C after the supply ramp (startup)
     - 62
     - 62
     - 62
     - 71
     - 71
     - 72
     - 52
     - 52
     - 53
     - us
     - CI, extracted layout, 10 samples
   * - Restart of a sleeping core released with no START (startup)
     -
     - 50
     -
     -
     - over 180
     -
     -
     - 27
     -
     - us
     - CI, extracted layout
   * - Current asleep, CLK at 10 MHz, IREF running (pd_current)
     -
     - 1.45
     -
     -
     - 1.22
     -
     -
     - 9.84
     -
     - uA
     - CI, extracted layout and gate netlist
   * - Analog share asleep, with IREF (pd_current)
     -
     - 0.90
     -
     -
     - 0.85
     -
     -
     - 1.42
     -
     - uA
     - CI, extracted layout
   * - Logic's share asleep, CLK running (pd_current)
     -
     - 0.55
     -
     -
     - 0.37
     -
     -
     - 8.42
     -
     - uA
     - CI, gate netlist on transistors
   * - Current asleep, CLK stopped (pd_current)
     -
     - 0.90
     -
     -
     - 0.80
     -
     -
     - 8.58
     -
     - uA
     - CI, extracted layout and gate netlist
   * - Core's current asleep (restart)
     -
     - 14
     -
     -
     - 6
     -
     -
     - 132
     -
     - nA
     - CI, extracted layout
   * - PD falling to the first ramp release (wake)
     -
     - 37.0
     -
     -
     - 37.0
     -
     -
     - 37.0
     -
     - us
     - CI, extracted layout
   * - First fine code after 1 ms and 100 ms asleep against the steady code (wake)
     -
     - 1
     -
     -
     - 0
     -
     -
     - 0
     -
     - codes
     - CI, extracted layout
   * - First fast code after 100 us asleep against the next fast code (wake)
     -
     - 0
     -
     -
     - 1
     -
     -
     - 0
     -
     - codes
     - CI, extracted layout
   * - PD falling to the first VALID, one fine reading (wake)
     -
     - 97.1
     -
     -
     - 89.7
     -
     -
     - 107.3
     -
     - us
     - CI, extracted layout
   * - Analog supply current over that reading (wake)
     -
     - 14.8
     -
     -
     - 11.5
     -
     -
     - 20.3
     -
     - uA
     - CI, extracted layout
   * - Core within 1 % after a wake with START (restart)
     - 3.26
     - 3.27
     - 3.27
     - 3.30
     - 3.31
     - 3.60
     - 3.28
     - 3.29
     - 3.30
     - us
     - CI, extracted layout, 10 samples
   * - Core within 1 % after VDD browns out with its VDDSU, no START (restart)
     - 1.72
     - 1.85
     - 2.06
     - 3.41
     - 3.53
     - 3.72
     - 3.09
     - 3.29
     - 3.95
     - us
     - CI, extracted layout, 10 samples
   * - Setup slack of the logic, 5 % derate (logic_flow)
     -
     -
     -
     -
     - 9.64
     -
     -
     - 9.85
     -
     - ns
     - CI, routed layout
   * - Hold slack of the logic, 5 % derate (logic_flow)
     -
     -
     -
     -
     - 0.394
     -
     -
     - 0.138
     -
     - ns
     - CI, routed layout

The startup bench's second core sleeps and is released with no START, so
that only its start-up pull-up restarts it. At the slow corner that takes
longer than the bench's 200 us, which prints restarted = 0 there; a wake
always raises START, which restarts the core within 5 us (restart rows).
The setup and hold slack stand in the slow and fast columns of the logic's
own Liberty corners, which the flow script times.

The line row steps VDD from 1.08 to 1.32 V with VDDD held at the corner's
value, at the corner's own temperature. The line_range row steps VDD alone
and VDD and VDDD together, as on a chip that feeds both from one rail, at
the corner's temperature and at the far end of -40 to 125 C: 125 C at the
slow corner, -40 C at the fast corner and both ends at tt. Its largest
figure comes at 125 C with both supplies stepped, at every corner.

The fine ramp and the capacitor move with the cap_cmim corner (plus and minus
10 %), so the fine code range shifts between corners. The two-point trim
removes that shift, and the fine code stays within 1 to 1022 at every corner
with 3 sigma of mismatch (design notes, section 7.5). The supply current is
the larger of the two ranges' averages at tt; 15.09 uA of it is the analog
blocks, the sense mux and the crossing cells, and the logic's share comes from one short
conversion of its synthesised gate netlist on transistors, carried to the
clock counts of the deck's conversions (design notes, section 7.6). The
noise figures and the noise part of the error after trim are estimates from
.noise, since ngspice devices are silent in transient. The n_sf figures are
the slope factor that V_TEMP implies with the measured R_L/R, so they hold
the pair's inversion level and the core's offsets as well (design notes,
section 12.1).

4.1 Remote channels
-------------------

The table below gives the figures of the remote channels from the CI run of
``make test`` on a clean clone of commit 5e57661. Every core is extracted
from its layout, the other blocks are on their schematics, and the lines
are five RC sections of 2 mm of Metal2 each (benches/remote_line.inc).

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Figure (bench)
     - tt
     - slow
     - fast
     - Unit
     - Source
   * - Crossing moved by the core's VSS at -30 and +30 mV and a 30 mV step
       (ground_shift)
     - 0.22
     - 0.23
     - 0.31
     - C
     - analog blocks, one remote core
   * - Crossing through the mux against the core wired straight, other
       lines at -30 mV, 0.2 V and 0.48 V (mux_leakage_shift)
     - 0.039
     - 0.045
     - 0.037
     - C
     - analog blocks
   * - Crossing moved by the converter alone from -40 to 125 C
       (converter_temp_shift)
     - 1.62
     - 0.73
     - 3.54
     - C
     - sense mux, ramp generator, comparator
   * - Crossing moved by a 10 MHz aggressor through 10 fF (coupling_shift)
     - 0.016
     - 0.014
     - 0.010
     - C
     - analog blocks, one remote core
   * - First fine code after CH 1 to 2, awake, against the second
       (channel_switch_up)
     - 0
     - 0
     - 0
     - codes
     - whole circuit, three cores
   * - First fine code after CH 2 to 1, asleep, against the second
       (channel_switch_down)
     - 1
     - 0
     - 0
     - codes
     - whole circuit, three cores
   * - PD falling to the release, CH changed asleep (channel_switch_down)
     - 37.05
     - 37.05
     - 37.05
     - us
     - whole circuit, three cores
   * - Supply converting on channel 1, three cores asleep (remote_supply)
     - 29.58
     -
     -
     - uA
     - analog blocks, four cores, logic's gate netlist
   * - Remote channel's error after trim with the die uniform, converter
       anywhere in -40 to 125 C (model_error)
     - 2.21
     - 1.57
     - 3.92
     - C
     - model

The converter's own temperature reaches a remote reading through the fine
ramp's slope, which falls as the converter warms: the tunnelling current of
the mirror's lv gates is taken from the diode leg, and the comparator's
input loads the ramp more when hot (design notes, sections 16 and 17.1).
converter_temp_shift and remote_trimmed_error therefore stay open at the
fast corner, and converter_temp_shift at tt too. With the converter within
40 C of the core, the model's bound is at most 1.48, 1.43 and 1.88 C at tt,
slow and fast (the model on its own block runs of commit 5e57661, outside
CI).

5 Curves
========

``make plots`` draws the pictures of this section from the runs of the last
``make test`` (build/signoff/thermometer), or from another signoff output
folder given as RUN, and the note under each picture names the configuration
and the commit of its run. The pictures in this revision and the figures
quoted beside them come from the CI run of section 4, on a clean clone of
commit 5e57661.

5.1 Transfer curves
-------------------

The curves below are the codes of the fine_span and fast_sweep benches at
the three corners, with the nominal transfer dotted. They come from the
whole circuit, with the PTAT core extracted and the other blocks on their
schematics, in the CI run. doc/plot_transfer.py draws them.

.. image:: fine_transfer.png

.. image:: fast_transfer.png

5.2 Error after trim
--------------------

The figure below gives the fine range's error after the 0 and 85 C trim of
section 3.2 from the model, at the three corners and for the ten mismatch
samples at tt. The model takes the error on a 0.1 C grid, and the shaded
bands are the least and largest systematic error in each degree, which
carry the whole sawtooth of the integer codes' quantisation. The dashed
lines are the bound that the trimmed_error rows judge, the systematic part
plus 3 sigma of noise, taken as the largest of all the runs at each
temperature. The model takes its
parameters from runs of the blocks with the PTAT core extracted, in the CI
run. doc/plot_error.py draws it. The run printed trimmed_error_c of 1.38 C at tt,
1.43 C at slow and 1.58 C at fast, and 1.30 to 1.67 C over the ten samples
at tt.

Ten mismatch samples at each of the slow and fast corners, outside CI,
are left out of the figure, since the CI run draws samples at tt only. At
the slow corner they gave 1.40 to 1.77 C of bound (``signoff sim
signoff/thermometer.toml model_error --corner slow --samples 10``, on the
circuit of commit 5e57661), and at the fast corner 1.63 to 1.92 C. Three of the slow samples had first
stopped in the model's noise step, where the comparator could not be
balanced, until the noise deck shunted every node with 1e14 Ohm (design
notes, section 12.7).

.. image:: trimmed_error.png

5.3 Reading noise
-----------------

The figure below gives the noise of one reading referred to V_TEMP at the
three corners. It is an estimate from .noise of the three blocks at the
corner's operating point, since ngspice devices are silent in transient. The
ramp's current noise is averaged over the time to the crossing, and the
comparator's output noise is referred to its input by its low-frequency
gain, as in benches/noise.py. The integral of each curve from 1 Hz, divided
by the V_TEMP gain, is the reading noise that the noise bench prints, and
the script stops if the two differ by more than 1 %. The runs are those of
the CI run, with the PTAT core extracted and the other blocks on their
schematics. doc/plot_noise.py draws it.

.. image:: reading_noise.png

5.4 Start-up
------------

The figure below gives the start-up of the PTAT core from a 10 us supply
ramp at the three corners. The upper part shows the supply and the core's
current, each as a share of its final value, over the first 20 us. The lower
part shows the distance of V_TEMP from its final value in C, at the bench's
1.1 mV/C, over the whole run, with the 0.1 C band of the power-up time
dotted. The runs are those of the CI run on the extracted core, whose run
folders hold startup_waveforms.txt from the bench's wrdata line. doc/plot_startup.py
draws it.

.. image:: startup.png

5.5 Wake
--------

The figure below gives the first wake of the wake bench, after 1 ms
asleep, at the three corners, from 5 us before PD falls to the first VALID.
The upper part shows the core's current as a share of its final value, the
middle part V_TEMP against its value in the steady conversion, with the
band of one fine code, and the lower part the comparator's bias line VBP
against its value in the steady conversion. The dotted lines mark each
corner's ramp release, 37.0 us after PD falls. The runs are the wake bench
on the extracted core with the other blocks on their schematics, whose run
folders hold wake_waveforms.txt from the bench's wrdata line.
doc/plot_wake.py draws it.

.. image:: wake.png

5.6 Remote channel's error after trim
-------------------------------------

The figure below gives the bound of a remote channel's error after a trim
at 0 and 85 C with the die uniform, from the model, against the remote
core's temperature, with the converter at -40, 27 and 125 C, at the three
corners. The bound is the systematic error plus 3 sigma of noise, the
largest in each degree of the model's 0.1 C grid. The model takes its
parameters from the model_error bench's block runs in the CI run, with the
ramp and the comparator read through the sense mux. doc/plot_remote.py
draws it.

.. image:: remote_error.png

5.7 Layout of the PTAT core
---------------------------

The picture below is the drawn PTAT core, from build/layout/ptat_core.gds
as ``make layout`` writes it. doc/plot_layout.py draws it.

.. image:: ptat_core_layout.png

6 Open items
============

No row of the specification is open. Three of the project's own rows are,
and signoff/pending lists them. pd_current reads 9.84 uA at the fast corner
against its 2 uA, because the logic's cells leak 7.25 uA there with the
clock stopped; even a logic that leaked nothing would leave 2.59 uA with the
clock running, so the row is out of reach without a switched logic supply
(design notes, sections 13.7 and 18.8). It is met at tt (1.45 uA) and slow
(1.22 uA). converter_temp_shift (1.62 C at tt and 3.54 C at fast against
1 C) and remote_trimmed_error (3.92 C at fast against 2.5 C) are open for the
ramp slope's temperature coefficient after three recorded attempts (design
notes, section 16). The stretch row of the error after trim (1.5 C) is met
at tt and slow (1.38 and 1.43 C) and missed at fast (1.58 C). The flow's LVS of the
control logic is not run, because the flow's make lvs fails as installed.
The fast range's error after trim is not covered by the model. V_TEMP is not
held while the IP sleeps, so every wake lasts 37 us before the first
release, whatever the length of the sleep. The sense mux, the ramp
generator and the comparator are not drawn yet.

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
logic counts 10 MHz clock edges until then.

The PTAT core is drawn (194.0 um by 218.2 um, 42343 um2, most of it under
its filter plates). The transistor benches simulate its extracted netlist
(capacitance only), with the ramp generator and the comparator on schematics
with estimated wire loads, and the control logic as RTL in d_cosim. The error
after trim comes from the behavioural model in model/, which takes its
parameters from runs of the same blocks at the same corner. Each table and
each figure drawn from runs names its bench, its run and whether it comes
from the model, the schematics or the extracted layout.

1.1 Block diagram
-----------------

The diagram below shows the four blocks and the pins that reach them. It is
drawn by doc/plot_blocks.py. The ramp generator also biases the comparator
(VBP). The three nets between the control logic and the analog blocks,
RAMP_RST, RAMP_FAST and CMP, each pass a kit sg13g2_buf_1 powered from VDDD.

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
   * - RANGE
     - input
     - 0 fine (10 bit, 102.4 us), 1 fast (8 bit, 25.6 us)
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
   * - VTEMP
     - analog out
     - test point, high-impedance load only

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
settles through its 50 pF filter to within 0.1 C in 52 to 71 us (startup
bench, sections 4 and 5.4). The comparator's bias settles within 1 %
in about 44 us at the slow corner. The powerup bench converts three times
from the 80 us wait at every corner, and the three codes agree.

3.4 Host rules
--------------

The host must keep to these rules.

1. ENABLE low aborts the running conversion at the next clock, and no VALID
   follows the aborted conversion. A host that pulses ENABLE for a single
   reading must hold it high until VALID.
2. RANGE may change only while ENABLE is low. Every VALID code then belongs
   to the range that was set when ENABLE last rose.
3. ENABLE and RANGE reach the logic's flops without a synchroniser, so the
   host drives them from the CLK domain. Each may change from a rising CLK
   edge until 60 ns after it, and must then hold until the next rising
   edge. The logic flow times them against exactly that window at the slow
   and fast corners (logic_flow).
4. The first conversion should start at least 80 us after VDD reaches
   1.08 V (section 3.3).
5. The host's 200 nA sink must work with the IREF pin down to 0.1 V, which
   it reaches at the slow corner.
6. The trim follows the steps of section 3.2, with the mean of 64
   conversions at each of 0 and 85 C and the two trim readings within an
   hour of each other.

4 Characteristics
=================

The rows of the specification are given with their figures in the README
(section 1). The table below adds the characteristics of the blocks, each
from ``signoff sim signoff/thermometer.toml BENCH --corner CORNER`` on the
extracted core. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C,
passives wcs) and fast (ff, 1.32 V, 125 C, passives bcs). At each corner the
typ column holds the run without mismatch, and min and max hold the extremes
of the mismatch samples where a row has them. The last column names the run
and its source: the model, the schematics or the extracted layout.

+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Figure (bench)                 | tt                       | slow                     | fast                     | Unit   | Run, source                   |
|                                +--------+--------+--------+--------+--------+--------+--------+--------+--------+        |                               |
|                                | min    | typ    | max    | min    | typ    | max    | min    | typ    | max    |        |                               |
+================================+========+========+========+========+========+========+========+========+========+========+===============================+
| V_TEMP at -40 C (core_dc)      |        | 0.2887 |        |        | 0.2901 |        |        | 0.2858 |        | V      | signoff sim, extracted layout |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| V_TEMP at 27 C (core_dc)       |        | 0.3609 |        |        | 0.3628 |        |        | 0.3575 |        | V      | signoff sim, extracted layout |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| V_TEMP at 125 C (core_dc)      |        | 0.4715 |        |        | 0.4733 |        |        | 0.4682 |        | V      | signoff sim, extracted layout |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| V_TEMP gain through the trim   |        | 1.099  |        |        | 1.102  |        |        | 1.097  |        | mV/C   | signoff sim, extracted layout |
| points (core_dc)               |        |        |        |        |        |        |        |        |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| V_TEMP residual after the      |        | 0.74   |        |        | 0.83   |        |        | 0.91   |        | C      | signoff sim, extracted layout |
| 0 and 85 C trim (core_dc)      |        |        |        |        |        |        |        |        |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| V_TEMP change for VDD 1.08 to  |        | 0.20   |        |        | 0.23   |        |        | 0.24   |        | %      | signoff sim, extracted layout |
| 1.32 V, core alone (core_dc)   |        |        |        |        |        |        |        |        |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Reading noise from 1 Hz,       |        | 0.118  |        |        | 0.104  |        |        | 0.137  |        | C rms  | signoff sim, extracted layout |
| .noise estimate (noise)        |        |        |        |        |        |        |        |        |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Flicker share of a reading,    |        | 0.071  |        |        | 0.066  |        |        | 0.076  |        | C rms  | signoff sim, extracted layout |
| 1 Hz to 10 kHz (noise)         |        |        |        |        |        |        |        |        |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Fine ramp slope (ramp_start)   |        | 6.06   |        |        | 5.62   |        |        | 6.61   |        | mV/us  | signoff sim, extracted layout |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Fast ramp slope (ramp_start)   |        | 24.2   |        |        | 22.2   |        |        | 26.4   |        | mV/us  | signoff sim, extracted layout |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Fine ramp at full count        |        | 0.618  |        |        | 0.571  |        |        | 0.675  |        | V      | signoff sim, extracted layout |
| (ramp_start)                   |        |        |        |        |        |        |        |        |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Ramp 100 ns after the release  |        | 0.25   |        |        | 0.51   |        |        | 0.003  |        | mV     | signoff sim, extracted layout |
| (ramp_start)                   |        |        |        |        |        |        |        |        |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Ramp generator current with    |        | 638    |        |        | 639    |        |        | 645    |        | nA     | signoff sim, extracted layout |
| IREF, fine range (ramp_start)  |        |        |        |        |        |        |        |        |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Core settling from a 10 us     |        | 1.68   |        |        | 3.06   |        |        | 2.70   |        | us     | signoff sim, extracted layout |
| supply ramp (startup)          |        |        |        |        |        |        |        |        |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| V_TEMP within 0.1 C after the  |        | 62     |        |        | 71     |        |        | 52     |        | us     | signoff sim, extracted layout |
| supply ramp (startup)          |        |        |        |        |        |        |        |        |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Restart of a stopped core with |        | 41     |        |        | 215    |        |        | 11     |        | us     | signoff sim, extracted        |
| VDDSU up (startup)             |        |        |        |        |        |        |        |        |        |        | layout; slow from a scratch   |
|                                |        |        |        |        |        |        |        |        |        |        | run, below                    |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Fine code range over -40 to    |        | 477 to |        |        | 525 to |        |        | 427 to |        | codes  | signoff sim, extracted layout |
| 125 C (fine_span)              |        | 781    |        |        | 857    |        |        | 709    |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Fine-code residual after the   |        | 0.32   |        |        | 0.50   |        |        | 0.45   |        | C      | signoff sim, extracted layout |
| 0 and 85 C trim, seven points  |        |        |        |        |        |        |        |        |        |        |                               |
| (fine_span)                    |        |        |        |        |        |        |        |        |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+
| Fast code range over -40 to    |        | 119 to |        |        | 131 to |        |        | 107 to |        | codes  | signoff sim, extracted layout |
| 125 C (fast_sweep)             |        | 196    |        |        | 215    |        |        | 178    |        |        |                               |
+--------------------------------+--------+--------+--------+--------+--------+--------+--------+--------+--------+--------+-------------------------------+

The restart at the slow corner takes longer than the startup bench's
200 us, which prints restarted = 0 there, and the figure comes from a
scratch run of the same deck over 600 us.

The fine ramp and the capacitor move with the cap_cmim corner (plus and minus
10 %), so the fine code range shifts between corners. The two-point trim
removes that shift, and the fine code stays within 1 to 1022 at every corner
with 3 sigma of mismatch (design notes, section 7.5). At tt the supply
current while converting is 24.0 uA (conversion), of which 8.7 uA is the
control logic, taken from its gate netlist on transistors. Twelve mismatch
samples spread the untrimmed fine code at 27 C by 6.22 codes sigma. The
noise figures are estimates from .noise, since ngspice devices are silent in
transient. They are not yet part of the trimmed error, and they stand in the
pending list until the model carries them.

5 Curves
========

``make plots`` draws the pictures of this section from the runs of the last
``make test`` (build/signoff/thermometer), or from another signoff output
folder given as RUN, and the note under each picture names the folder it was
drawn from. The pictures in this revision do not come from a CI run. They
come from ``signoff sim`` runs of single benches on commit cac492c, each at
the corners tt, slow and fast, with the script of each subsection given the
bench's own folder. The figures that the transistor benches printed in
these runs agree with those of section 4 to the digits given there, except
V_TEMP's settling at the slow corner, printed as 71.6 us against the 71 us
of the table.

5.1 Transfer curves
-------------------

The curves below are the codes of the fine_span and fast_sweep benches at
the three corners, with the nominal transfer dotted. They come from the
whole circuit, with the PTAT core extracted and the other blocks on their
schematics, in ``signoff sim signoff/thermometer.toml fine_span --corner
tt,slow,fast --samples 0`` and the same for fast_sweep. doc/plot_transfer.py
draws them.

.. image:: fine_transfer.png

.. image:: fast_transfer.png

5.2 Error after trim
--------------------

The figure below gives the fine range's error after the 0 and 85 C trim of
section 3.2 from the model, at the three corners and for the ten mismatch
samples at tt. The solid lines are the systematic part, which carries the
quantisation of the integer codes. The dashed lines are the bound that the
trimmed_error rows judge, the systematic part plus 3 sigma of noise, taken
as the largest of all the runs at each temperature. The model takes its
parameters from runs of the blocks with the PTAT core extracted, in
``signoff sim signoff/thermometer.toml model_error --corner tt,slow,fast``.
doc/plot_error.py draws it. The run printed trimmed_error_c of 1.49 C at tt,
1.67 C at slow and 1.55 C at fast, and 1.43 to 1.55 C over the ten samples
at tt.

Ten mismatch samples at each of the slow and fast corners, outside CI,
are left out of the figure, since the CI run draws samples at tt only. At
the slow corner they gave 1.17 to 1.78 C of bound (``signoff sim
signoff/thermometer.toml model_error --corner slow --samples 10``), and at
the fast corner 1.38 to 1.88 C. Three of the slow samples had first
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
the script stops if the two differ by more than 1 %. The runs are
``signoff sim signoff/thermometer.toml noise --corner tt,slow,fast
--samples 0`` with the PTAT core extracted and the other blocks on their
schematics. doc/plot_noise.py draws it.

.. image:: reading_noise.png

5.4 Start-up
------------

The figure below gives the start-up of the PTAT core from a 10 us supply
ramp at the three corners. The upper part shows the supply and the core's
current, each as a share of its final value, over the first 20 us. The lower
part shows the distance of V_TEMP from its final value in C, at the bench's
1.1 mV/C, over the whole run, with the 0.1 C band of the power-up time
dotted. The runs are ``signoff sim signoff/thermometer.toml startup --corner
tt,slow,fast --samples 0`` on the extracted core, whose run folders hold
startup_waveforms.txt from the bench's wrdata line. doc/plot_startup.py
draws it.

.. image:: startup.png

5.5 Layout of the PTAT core
---------------------------

The picture below is the drawn PTAT core, from build/layout/ptat_core.gds
as ``make layout`` writes it. doc/plot_layout.py draws it.

.. image:: ptat_core_layout.png

6 Open items
============

These items are open, each with a row in signoff/pending.
The behavioural model and its rows (trimmed_error under corners and mismatch,
model_agreement) are not built.

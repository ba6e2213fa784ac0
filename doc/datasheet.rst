.. ===========================================================================
.. datasheet.rst   SG13G2 slope thermometer
.. ===========================================================================

=============================
SG13G2 slope thermometer
=============================

1 Description
=============

The thermometer converts die temperature to a code by timing a linear ramp
against a voltage proportional to absolute temperature. A subthreshold MOS
PTAT core sets a current of n_sf·Vt·ln(8)/R, and a cascoded copy into an rppd
load with a series rhigh segment gives V_TEMP, filtered by a 50 pF MIM
capacitor. A cascoded PMOS mirror from the host's 200 nA reference charges a
16.3 pF MIM capacitor with 100 nA (fine range) or 400 nA (fast range) from the
level of its reset switch. A PMOS-input two-stage comparator flips when the ramp passes
V_TEMP, and the control logic counts 10 MHz clock edges until then. No bipolar
device is used. The PTAT core is drawn (194.0 um by 218.2 um, 42343 um2,
most of it under its filter plates), and every figure in this datasheet
comes from benches that simulate its extracted netlist (capacitance only),
with the ramp generator and the comparator on schematics with estimated wire
loads. Each table names its bench.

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
     - 10 MHz conversion clock
   * - RST_N
     - input
     - asynchronous reset of the logic, active low
   * - ENABLE
     - input
     - converts continuously while high
   * - RANGE
     - input
     - 0 fine (10 bit, 102.4 us), 1 fast (8 bit, 25.6 us)
   * - CODE[9:0]
     - output
     - last code, the fast range in CODE[7:0]
   * - VALID
     - output
     - one-clock pulse with each new code
   * - OVERFLOW, UNDERFLOW
     - output
     - flags of the last code
   * - VTEMP
     - analog out
     - test point, high-impedance load only

3 Operation
===========

While ENABLE is high the logic repeats conversions. Each conversion starts
with RAMP_RST high for 16 clocks, and RANGE is registered on the first of
them. RAMP_RST then falls on a clock edge, and the count starts at 0 two
clocks later, so that the two-flop synchroniser of the comparator output
cancels. The counter advances on every clock while the synchronised
comparator output is low. Its first high latches the count into CODE and
pulses VALID for one clock, and the next conversion starts on the same edge.

A count that reaches full scale (256 or 1024) without a crossing gives
CODE = full scale - 1 and OVERFLOW. A comparator output that is already high
at the first counted clock gives CODE = 0 and UNDERFLOW.

The code follows the nominal transfer below, which defines the untrimmed
reading. Trim is a gain and an offset applied to the code off-chip, from
readings at 0 and 85 C.

    code = full_count · 0.480 V · (T + 273.15) / 398.15 / 0.620 V

The host must keep to these rules.

1. ENABLE low aborts the running conversion at the next clock, and no VALID
   follows the aborted conversion. A host that pulses ENABLE for a single
   reading must hold it high until VALID.
2. RANGE may change only while ENABLE is low. Every VALID code then belongs
   to the range that was set when ENABLE last rose.
3. The first conversion should start at least 80 us after VDD reaches
   1.08 V. V_TEMP settles through its 50 pF filter within 0.1 C in 52 to
   71 us (startup bench), and the comparator's bias within 1 % in about
   44 us at the slow corner. The powerup bench converts three times from
   that wait at every corner, and the three codes agree.
4. The host's 200 nA sink must work with the IREF pin down to 0.1 V, which
   it reaches at the slow corner.

RAMP_RST is held high whenever no ramp runs, in reset and while ENABLE is
low, so a long idle never leaves the ramp charged.

4 Characteristics
=================

The rows of the specification are given with their figures in the README
(section 1). The table below adds the characteristics of the blocks, each
from ``signoff sim signoff/thermometer.toml BENCH --corner CORNER`` on the
extracted core. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C,
passives wcs) and fast (ff, 1.32 V, 125 C, passives bcs).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (bench)
     - tt
     - slow
     - fast
     - Unit
   * - V_TEMP at -40 C (core_dc)
     - 0.2887
     - 0.2901
     - 0.2858
     - V
   * - V_TEMP at 27 C (core_dc)
     - 0.3609
     - 0.3628
     - 0.3575
     - V
   * - V_TEMP at 125 C (core_dc)
     - 0.4715
     - 0.4733
     - 0.4682
     - V
   * - V_TEMP gain through the trim points (core_dc)
     - 1.099
     - 1.102
     - 1.097
     - mV/C
   * - V_TEMP residual after the 0 and 85 C trim (core_dc)
     - 0.74
     - 0.83
     - 0.91
     - C
   * - V_TEMP change for VDD 1.08 to 1.32 V, core alone (core_dc)
     - 0.20
     - 0.23
     - 0.24
     - %
   * - Reading noise from 1 Hz, .noise estimate (noise)
     - 0.118
     - 0.104
     - 0.137
     - C rms
   * - Flicker share of a reading, 1 Hz to 10 kHz (noise)
     - 0.071
     - 0.066
     - 0.076
     - C rms
   * - Fine ramp slope (ramp_start)
     - 6.06
     - 5.62
     - 6.61
     - mV/us
   * - Fast ramp slope (ramp_start)
     - 24.2
     - 22.2
     - 26.4
     - mV/us
   * - Fine ramp at full count (ramp_start)
     - 0.618
     - 0.571
     - 0.675
     - V
   * - Ramp 100 ns after the release (ramp_start)
     - 0.25
     - 0.51
     - 0.003
     - mV
   * - Ramp generator current with IREF, fine range (ramp_start)
     - 638
     - 639
     - 645
     - nA
   * - Core settling from a 10 us supply ramp (startup)
     - 1.68
     - 3.06
     - 2.70
     - us
   * - V_TEMP within 0.1 C after the supply ramp (startup)
     - 62
     - 71
     - 52
     - us
   * - Restart of a stopped core with VDDSU up (startup)
     - 41
     - 215
     - 11
     - us
   * - Fine code range over -40 to 125 C (fine_span)
     - 477 to 781
     - 525 to 857
     - 427 to 709
     - codes
   * - Fine-code residual after the 0 and 85 C trim, seven points (fine_span)
     - 0.32
     - 0.50
     - 0.45
     - C
   * - Fast code range over -40 to 125 C (fast_sweep)
     - 119 to 196
     - 131 to 215
     - 107 to 178
     - codes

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

5 Transfer curves
=================

The curves below are the codes of the fine_span and fast_sweep benches of the
CI run at the three corners, with the nominal transfer dotted. They are drawn
by doc/plot_transfer.py.

.. image:: fine_transfer.png

.. image:: fast_transfer.png

6 Open items
============

These items are open, each with a row in signoff/pending.
The behavioural model and its rows (trimmed_error under corners and mismatch,
model_agreement) are not built. The logic's stock OpenROAD flow is not run, so
its routing and slack rows are not measured, and its supply current comes
from the synthesised netlist without routed wire loads. The noise estimate
of section 4 is not in the trimmed error.

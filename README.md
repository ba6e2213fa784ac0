# SG13G2 slope thermometer

A bipolar-free on-die thermometer for IHP SG13G2, small enough to place at several hotspots of
a dense digital chip. A subthreshold MOS PTAT core (two sg13_lv_pmos with a width ratio of 8 in
a self-biased loop, the gate-source difference across an rppd resistor) sets a current
proportional to absolute temperature, and a cascoded copy of it into an rppd load with an rhigh
curvature segment gives V_TEMP. A PMOS mirror from the host's reference current charges a MIM
capacitor, a two-stage comparator flips when the ramp passes V_TEMP, and the control logic
counts 10 MHz clock edges until then. The fine range gives a 10-bit code in 102.4 us, the fast
range an 8-bit code in 25.6 us. It runs from 1.08 to 1.32 V over -40 to 125 C.

```
  PD1-3, START1-3 <---------------------------------------------------------+
 +-------------+ VTEMP1-3, VSNS1-3 +-----------+                            |
 | ptat_core   |------------------>|           | VTEMP_SEL +------------+ CMP +------------------+
 | 1 to 3      |                   | sense_mux |---------->| comparator |---->| thermometer_ctrl |--> CODE[9:0], CODE_CH[1:0]
 +-------------+                   |           |      +--->|  (INP,INM) |     |  sync, counter,  |--> VALID, OVERFLOW,
 +-------------+ VTEMP, VSS        |           |      |    +------------+     |  range, channel, |    UNDERFLOW
 | ptat_core 0 |------------------>|           |      |         ^ VBP         |  sleep, wake     |<-- CLK, RST_N, ENABLE,
 +-------------+                   +-----------+      |         |             +------------------+    RANGE, CH, PD
        ^                            ^     | GND_SEL  | RAMP    |                |     |     |
        |                IREF  +-----------v----------+---------+---+           |     |     |
        |                ----->| ramp_gen, cmim on GND_SEL          |<-- RAMP_RST, RAMP_FAST |
        |                      +------------------------------------+                  |     |
        |                            +------------------------------------- SEL -------+     |
        +---------------------------------------------------------------- PD0, START0 -------+
```

A power-down pin, PD, stops the core, the comparator and the logic's clock between readings,
and the first code after a wake is a good one. The converter serves four PTAT cores: channel 0
inside its own macro and channels 1 to 3 at hotspots, each joined by a V_TEMP line and a
ground-sense line. A sense mux passes the selected V_TEMP to the comparator and the selected
core's ground to the bottom plates of the ramp capacitor (GND_SEL), so that the ramp rises on
that core's ground. CH selects the channel, CODE_CH tags the code, and only the selected core is
awake. Every analog block is transistors. The ramp generator, the comparator and the sense mux
are schematics with estimated wire loads. The PTAT core is drawn by a gdstk script
(`layout/ptat_core.py`, 194.0 by 218.2 um, 42343 um2, picture in `doc/ptat_core_layout.png`),
signed off on its own by `signoff/ptat_core.toml`, and simulated from its extracted netlist in
every bench, the remote cores included. The datasheet, `doc/datasheet.rst`, gives the pins, the
operation, the remote mode, the host's rules and the characteristics of each block.

## 1 Results

The table gives each row of the specification, and the project's own rows, at each corner, from
the CI run of `signoff run signoff/thermometer.toml` (`make test`) on a clean clone of commit
5e57661 with an empty HOME, whose last line was SIGNOFF OPEN: every row that failed is listed in
signoff/pending. The source column names the bench and what it simulates. In the transistor
benches every PTAT core is extracted from its layout (capacitance only), the other blocks are
schematics (kit devices, junction areas from the models, cparasitic wire loads) and the control
logic runs in d_cosim. The model rows come from the behavioural model in `model/`, which takes
its parameters from its own runs of the same blocks at the same corner and sample. signoff calls
the netlist of the whole circuit 'schematic' even with the cores extracted. The corners are tt
(1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 125 C, passives
bcs). Mismatch rows give the worst of their samples.

| Row | Limit | tt | slow | fast | Source | State |
|---|---|---|---|---|---|---|
| fast_monotonic, least fast code step per 15 C | at least 1 | 6 | 7 | 6 | fast_sweep, whole circuit | met |
| conversion_typical, untrimmed fine reading at 27 C | at most 5 C | 0.18 C | | | conversion, whole circuit | met |
| fine_sensitivity, least fine slope | at least 1.5 codes/C | 1.80 | 1.97 | 1.64 | fine_span, whole circuit | met |
| fine_code_min | at least 1 | 476 | 524 | 425 | fine_span, whole circuit | met |
| fine_code_max | at most 1022 | 778 | 855 | 700 | fine_span, whole circuit | met |
| trimmed_error, fine error after the 0 and 85 C trim | at most 2.5 C | 1.38 C | 1.43 C | 1.58 C | model_error, model | met |
| trimmed_error_mismatch, ten samples, every sample | at most 2.5 C | 1.67 C | | | model_error, model | met |
| trimmed_error_stretch | at most 1.5 C | 1.38 C | 1.43 C | 1.58 C | model_error, model | printed (stretch), met at tt and slow, missed at fast |
| model_agreement, model against transistor fast codes | at most 1 code | 1 | 1 | 1 | model_fit, model and whole circuit | met |
| untrimmed_spread, sigma of the fine code at 27 C, 12 samples | report | 5.40 codes | | | conversion, whole circuit | printed (stretch) |
| supply_shift, fine crossing moved by VDD 1.08 to 1.32 V, VDDD at the corner's value, at the corner's temperature | at most 1 C | 0.61 C | 0.64 C | 0.70 C | line, analog blocks | met |
| supply_shift_range, the same with VDD alone and with VDD and VDDD together, at the corner's temperature and at -40 or 125 C, the far end (both at tt), worst (project) | at most 1 C | 0.73 C | 0.92 C | 0.74 C | line_range, analog blocks | met |
| supply_shift_mismatch, six samples, every sample (project) | at most 1 C | 0.62 C | | | line, analog blocks | met |
| supply_current, larger of the two ranges | at most 40 uA | 30.24 uA | | | conversion, with the logic's gate netlist on transistors | met |
| core_settling | at most 5 us | 1.99 us | 3.40 us | 3.11 us | startup, extracted core | met |
| core_settling_mismatch, ten samples, every sample (project) | at most 5 us | 2.03 us | 3.44 us | 3.56 us | startup, extracted core | met |
| startup_idle_current | at most 1 nA | 0.0030 nA | 0.0000046 nA | 0.51 nA | startup, extracted core | met |
| startup_idle_mismatch, ten samples, every sample (project) | at most 1 nA | 0.0034 nA | 0.0000045 nA | 0.56 nA | startup, extracted core | met |
| code_spread, three fine codes after the power-up wait (project) | at most 1 code | 0 | 0 | 0 | powerup, whole circuit | met |
| reading_noise, one reading from 1 Hz, .noise estimate (project) | at most 0.14 C rms | 0.120 | 0.106 | 0.138 | noise, analog blocks | met |
| flicker_noise, 1 Hz to 10 kHz, .noise estimate (project) | at most 0.1 C rms | 0.071 | 0.066 | 0.076 | noise, analog blocks | met |
| pd_current, asleep with CLK at 10 MHz and IREF running (project) | at most 2 uA | 1.45 uA | 1.22 uA | 9.84 uA | pd_current, analog top and the logic's gate netlist on transistors | met at tt and slow; open at fast (signoff/pending) |
| wake_time, PD falling to the first ramp release (project) | at most 40 us | 37.0 us | 37.0 us | 37.0 us | wake, whole circuit | met |
| wake_code_spread, first fine code after 1 ms and 100 ms asleep (project) | at most 1 code | 1 | 0 | 0 | wake, whole circuit | met |
| wake_fast_code_spread, first fast code after 100 us asleep (project) | at most 1 code | 0 | 1 | 0 | wake, whole circuit | met |
| restart_time, dead loop woken with START (project) | at most 5 us | 3.27 us | 3.31 us | 3.29 us | restart, extracted core | met |
| restart_time_mismatch, ten samples, every sample (project) | at most 5 us | 3.27 us | 3.60 us | 3.30 us | restart, extracted core | met |
| restart_time_brownout, VDD, and VDDSU with it, to 0 V for 50 us, no START (project) | at most 50 us | 1.85 us | 3.53 us | 3.29 us | restart, extracted core | met |
| ground_shift, remote core's VSS at -30 and +30 mV and stepped by 30 mV (project) | at most 0.5 C | 0.22 C | 0.23 C | 0.31 C | ground_shift, analog blocks and a remote core | met |
| mux_leakage_shift, through the mux against the core wired straight (project) | at most 0.25 C | 0.039 C | 0.045 C | 0.037 C | mux_leakage_shift, analog blocks | met |
| converter_temp_shift, converter alone from -40 to 125 C (project) | at most 1 C | 1.62 C | 0.73 C | 3.54 C | converter_temp_shift, analog blocks | met at slow; open at tt and fast (signoff/pending) |
| coupling_shift, 10 MHz aggressor through 10 fF on the V_TEMP line (project) | at most 0.25 C | 0.016 C | 0.014 C | 0.010 C | coupling_shift, analog blocks and a remote core | met |
| channel_switch_spread, first code after CH 1 (-30 mV) to 2 (+30 mV) awake (project) | at most 1 code | 0 | 0 | 0 | channel_switch_up, whole circuit, three cores | met |
| channel_switch_spread_back, first code after CH 2 to 1 asleep (project) | at most 1 code | 1 | 0 | 0 | channel_switch_down, whole circuit, three cores | met |
| channel_tag_up and channel_tag_down, CODE_CH of those codes (project) | 2 and 1 | 2, 1 | 2, 1 | 2, 1 | channel_switch_up and _down, whole circuit | met |
| wake_time_channel, PD falling to the release with CH changed asleep (project) | at most 40 us | 37.05 us | 37.05 us | 37.05 us | channel_switch_down, whole circuit | met |
| remote_supply_current, converting on channel 1 with three cores asleep (project) | at most 40 uA | 29.58 uA | | | remote_supply, analog blocks, four cores and the logic's gate netlist | met |
| remote_trimmed_error, remote core trimmed uniform, converter anywhere in -40 to 125 C (project) | at most 2.5 C | 2.21 C | 1.57 C | 3.92 C | model_error, model | met at tt and slow; open at fast (signoff/pending) |
| logic_bench, failed checks | 0 | 0 | | | logic_sim, RTL in Icarus | met |
| logic_reset, outputs unknown after reset | 0 | 0 | | | logic_sim, RTL in Icarus | met |
| logic_routed, violations after the stock flow | 0 | 0 | | | logic_flow, routed layout | met |
| logic_setup_slack, worst of the slow and fast corners, 5 % derate | at least 0 ns | 9.64 ns | | | logic_flow, routed layout | met |
| logic_hold_slack, worst of the slow and fast corners, 5 % derate | at least 0 ns | 0.138 ns | | | logic_flow, routed layout | met |

The supply rows step VDD from 1.08 to 1.32 V with VDDD held at the corner's value, and
supply_shift_range also steps VDD and VDDD together, as on a chip that feeds both from one
rail. supply_shift is taken at the corner's own temperature; supply_shift_range at that
temperature and at the far end of -40 to 125 C (125 C at slow, -40 C at fast, both ends at tt).
Its worst case is 125 C with both supplies stepped at every corner (line_range).

Several rows of one code sit at their limit at one corner (wake_code_spread and
channel_switch_spread_back at tt, wake_fast_code_spread at slow). They are met, with no
margin. On the fast range the first crossing after a wake comes about 50 us after PD falls,
while V_TEMP still settles from 0 V; at the slow corner it stood 1.75 mV low there, and the first
fast code read 127 against 128 (design notes, section 18.6).

The slack rows stand in the tt column because the flow script times both corners itself: the
setup slack is 9.64 ns at the slow corner and 9.85 ns at the fast one, the hold slack 0.394 ns
and 0.138 ns, and the clock gate's enable is timed as a clock gating check with 98.3 and 99.2 ns
of setup slack (logic_flow). The drawn core takes 42343 um2 (`signoff run
signoff/ptat_core.toml`, which also runs its DRC, LVS and the startup bench at the three
corners, and ends SIGNOFF PASS). The logic takes 305 cells of 5109 um2, one of them the kit
clock gate, in a core of 10239 um2; the channel registers, the settled flag and the per-core
sleep and wake lines doubled it (design notes, section 14.7).

Of the 30.24 uA of supply_current, 15.09 uA is the analog blocks, the sense mux and the crossing
cells, from the conversion deck, and 15.14 uA is the control logic, which the deck's post adds
from the flow's synthesised gate netlist on the kit's transistors. The post does not simulate
the whole conversions on transistors, since the gate netlist costs 75 to 120 s of one core per
microsecond. It runs one short conversion of the gate netlist, takes the charge of one clock in
each phase, and carries it to the clock counts of the deck's conversions (design notes, section
7.6). The mismatch samples of the bench skip the post, since they judge only the code's spread.
Converting on remote channel 1 with the three other cores asleep, the analog blocks and four
cores draw 14.44 uA, and remote_supply_current reads 29.58 uA with the same logic share.

Asleep, the thermometer draws 1.45 uA at tt and 1.22 uA at slow. At the fast corner the logic's
cells leak 7.25 uA with CLK stopped, so pd_current reads 9.84 uA there against its 2 uA; the row
stays open in signoff/pending (design notes, sections 13.7, 14.7 and 18.8). Even a logic that
leaked nothing would leave the row at 2.59 uA at fast with CLK running (the analog share of
1.42 uA and the 1.17 uA that the running clock costs the logic), so the row is out of reach
without a switched logic supply. The wake takes 37.0 us from PD's fall to the first ramp
release at every corner. V_TEMP is not held while asleep; it settles from 0 V during the wake
and the ramp's first 42 us (design notes, section 13.1).

On a remote channel the converter's own temperature reaches the code through the fine ramp's
slope, which falls with temperature as the lv mirror gates' tunnelling current is taken from the
diode leg and the comparator's input loads the ramp more when hot (design notes, sections 16 and
17.1). converter_temp_shift therefore reads 1.62 C at tt and 3.54 C at fast against 1 C, and the
model's remote_trimmed_error 3.92 C at fast against 2.5 C. Both stay open in signoff/pending
after three recorded attempts at the ramp mirror. With the converter within 40 C of the core the
model's bound is at most 1.48, 1.43 and 1.88 C at tt, slow and fast, and within 60 C at most
2.28 C at fast (the model of `model/thermometer_model.py` on its own block runs of the same
commit, from a scratch command bench in `signoff sim`, outside CI).

The noise part of the trimmed error is an estimate: ngspice has no periodic noise analysis, so
it comes from .noise of the three blocks at the corner's own temperature, with ten years of
flicker wander between trim and reading (design notes, section 12.2). The model takes the error
on a 0.1 C grid, which at the fast corner sees a tooth of the quantisation's sawtooth that the
earlier whole-degree grid missed (design notes, section 12.8). The stretch row of 1.5 C is met
at tt and slow and missed at fast by 0.08 C.

`signoff/pending`, which CI prints, holds three rows: pd_current at the fast corner, and
converter_temp_shift and remote_trimmed_error, whose cause is the ramp slope's temperature
coefficient. The six planted faults are startup_lv_pullup (circuit, caught by
startup_idle_current), reset_switch_lv (circuit, caught by the model's trimmed_error),
start_unconnected (circuit, the wake kick's level shifter input off START, caught by
restart_time), plate_on_vss (circuit, the ramp capacitor's bottom plates on the converter's VSS
instead of GND_SEL, caught by ground_shift), pair_diode_open (layout, caught by LVS of the core)
and count_latency (logic, caught by logic_bench). `make plots` draws the datasheet's pictures in
`doc/` from the run folders of the last `make test`, each named by its configuration and commit
from the stamp that `make test` writes beside the run folder, and the pictures now in `doc/`
come from the CI run above.

## 2 Views of the control logic

The control logic is simulated in four views, each in the benches below. `make gates` has
Yosys write the flow's synthesised netlist as JSON and `benches/gate_netlist.py` types it out as
a SPICE subcircuit on the kit's cells, with each cell's pin order from the kit's own netlist.

| View of the logic | Benches | What it gives |
|---|---|---|
| RTL in ngspice's d_cosim, through Icarus | conversion, powerup, wake, fast_sweep, fine_span, model_fit, channel_switch_up, channel_switch_down (whole circuit) | codes and timing of the whole circuit; the logic draws no current |
| RTL in Icarus alone | logic_sim | logic_bench and logic_reset |
| the flow's synthesised gate netlist on the kit's transistors | the post of the conversion and remote_supply benches, `benches/logic_supply.py`, and pd_current | the logic's share of supply_ua, and of the sleep current |
| the flow's routed layout | logic_flow | logic_routed and the setup and hold slack |

## 3 Tools and commands

The project needs these tools on the PATH: `signoff` (the project's sign-off, which judges every
row of the specification), ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, the IHP SG13G2 kit
under `$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib, gdstk and the klayout
module. The logic_flow bench (`flow/run_flow.py`, also `make flow`) and `make synth` need
OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform, Yosys, OpenROAD and
KLayout. The flow's LVS is left out, because the flow's `make lvs` fails as installed: the
platform names no LVS deck (design notes, section 11). The flow script runs each make step under its own
time bound, kills a step that passes it, reruns it once with a plain line in its log and
`reruns = 1` among its figures, and fails on a second time-out, since Yosys's ABC pass can hang
(design notes, section 11.12). `.ci/run` installs the Debian and Python
packages and stops if a tool is missing.

`signoff` ends its report with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the logic for d_cosim and its gate netlist, and runs one fast and one fine conversion at tt, printing the codes and the supply current |
| `make synth` | runs the stock flow's synthesis of the control logic into build/flow |
| `make flow` | runs the whole stock flow of the control logic and prints the logic_flow figures, outside signoff |
| `make gates` | synthesises, then types the synthesised netlist (`GATE_NETLIST`, by default the flow's 1_2_yosys.v under build/flow) out as build/gates/thermometer_ctrl.spice on the kit's cells |
| `make test` | the test command of CI: builds the logic, its gate netlist and the core's GDS, runs the unit tests, then `signoff run` whole on signoff/ptat_core.toml and signoff/thermometer.toml side by side, the core's report printed after the thermometer's |
| `make blocks` | runs the block benches core_dc and ramp_start at the three corners (no rows, recorded in the design notes) |
| `make -j4 crossings` | runs the startup, core_dc, ramp_start, noise and conversion benches at the four crossed corners of `benches/crossings.toml`, outside CI (results in the design notes, section 8) |
| `signoff sim benches/capacitance.toml capacitance --corner C` | C(V) of the MOS capacitors and cmim at V_TEMP's bias, outside CI (design notes, section 13.6) |
| `signoff sim signoff/thermometer.toml wake --corner slow --at iref_asleep=0 --at iref_lead=60` | the wake bench with the host's IREF stopped while asleep and restarted 60 us before PD falls, the datasheet's rule for such a host |
| `make layout` | writes the PTAT core's GDS, build/layout/ptat_core.gds |
| `make plots` | draws the datasheet pictures from the runs of the last `make test` (or `RUN=FOLDER`, another signoff output folder), the block diagram and the core's layout picture |

The whole `.ci/run` took 54 minutes 2 seconds on 8 cores in its run on a clean clone of commit
5e57661 with an empty HOME and no TERM, with the package installation; its benches' own CPU time
sums to 332.9 minutes (table below). It ended signoff/ptat_core.toml with SIGNOFF PASS and
signoff/thermometer.toml with SIGNOFF OPEN, the three rows of signoff/pending open and every
planted fault caught. The run misses the aim of 30 minutes: the remote benches take about 83
CPU-minutes, the two gate-netlist posts (conversion and remote_supply) about 10 minutes each on
one core, and line_range 9 minutes. converter_temp_shift took 8.7 minutes at tt, three of its
operating points coming from the transient fallback (design notes, section 17.6). The run of
commit 8aac9ad, before the remote channels, took 29 minutes 1 second.

Every deck ends its control block with ngspice's rusage, which in this build prints elapsed
time, and with `benches/cpu_time.py`, which prints the ngspice process's own CPU time, so that a
run's figure holds however many runs share the machine (design notes, section 18.1).
`python3 doc/bench_times.py FOLDER...` sums those lines by bench and corner over one or more
signoff output folders; a command that runs no ngspice (logic_sim, logic_flow) shows its wall
time from its log's file stamps. The table gives each bench's CPU minutes in the CI run above,
from `python3 doc/bench_times.py build/signoff/thermometer` in its clone. The gate-netlist posts
count in conversion and remote_supply. Fault reruns stand in rows of their own.

| Bench | tt | slow | fast | tt samples | slow samples | fast samples | Total | Longest run, wall |
|---|---|---|---|---|---|---|---|---|
| channel_switch_down | 7.0 | 6.5 | 7.2 |  |  |  | 20.7 | 7.3 |
| channel_switch_up | 6.7 | 6.4 | 7.0 |  |  |  | 20.1 | 7.1 |
| conversion | 13.4 |  |  | 15.8 (12 runs) |  |  | 29.2 | 13.2 |
| converter_temp_shift | 8.7 | 2.2 | 1.8 |  |  |  | 12.7 | 8.8 |
| coupling_shift | 3.4 | 2.8 | 3.5 |  |  |  | 9.7 | 3.5 |
| fast_sweep | 9.7 | 10.8 | 6.4 |  |  |  | 27.0 | 9.6 |
| fine_span | 12.5 | 14.9 | 12.9 |  |  |  | 40.4 | 10.4 |
| ground_shift | 1.0 | 0.8 | 1.0 |  |  |  | 2.9 | 1.0 |
| line | 1.1 | 1.0 | 1.2 | 5.9 (6 runs) |  |  | 9.2 | 1.4 |
| line_range | 5.0 | 2.2 | 1.8 |  |  |  | 9.0 | 5.1 |
| logic_flow | 1.5 wall |  |  |  |  |  | 1.5 | 1.5 |
| logic_sim | 0.1 wall |  |  |  |  |  | 0.1 | 0.1 |
| model_error | 1.8 | 1.6 | 1.6 | 15.7 (10 runs) |  |  | 20.7 | 1.5 |
| model_fit | 9.1 | 9.7 | 6.1 |  |  |  | 24.9 | 2.5 |
| mux_leakage_shift | 1.3 | 1.2 | 1.6 |  |  |  | 4.1 | 1.6 |
| noise | 0.1 | 0.1 | 0.1 |  |  |  | 0.3 | 0.1 |
| pd_current | 8.1 | 7.8 | 7.9 |  |  |  | 23.8 | 8.1 |
| powerup | 3.6 | 3.1 | 3.9 |  |  |  | 10.6 | 3.9 |
| remote_supply | 12.9 |  |  |  |  |  | 12.9 | 12.2 |
| restart | 0.4 | 0.3 | 0.2 | 2.3 (10 runs) | 2.3 (10 runs) | 2.1 (10 runs) | 7.5 | 0.4 |
| startup | 0.7 | 1.0 | 0.5 | 5.4 (10 runs) | 5.9 (10 runs) | 5.7 (10 runs) | 19.2 | 1.1 |
| wake | 4.8 | 5.2 | 5.0 |  |  |  | 15.0 | 5.2 |
| logic_sim, faults/count_latency/run | 0.1 wall |  |  |  |  |  | 0.1 | 0.1 |
| ground_shift, faults/plate_on_vss/run | 1.2 | 1.0 | 1.4 |  |  |  | 3.6 | 1.4 |
| model_error, faults/reset_switch_lv/run | 1.7 | 1.6 | 1.6 |  |  |  | 4.9 | 0.3 |
| restart, faults/start_unconnected/run | 0.6 | 0.5 | 0.2 |  |  |  | 1.3 | 0.6 |
| startup, faults/startup_lv_pullup/run | 0.5 | 0.7 | 0.6 |  |  |  | 1.7 | 0.7 |

CPU minutes in all: 332.9, from each ngspice run's own CPU time, and wall time where a command runs no ngspice

## 4 Files

The files of the project are laid out as follows.

| Path | Contents |
|---|---|
| `spice/` | hand-written subcircuits: ptat_core, sense_mux, ramp_gen, comparator and the analog top thermometer_analog |
| `layout/` | the gdstk script that draws the PTAT core, and rule_check.py, which measures LU.b and the wide-metal spacing of SG13G2 on a GDS |
| `rtl/` | the control logic thermometer_ctrl, its d_cosim wrapper, and kit_models.py, which copies the kit's clock gate model for Icarus |
| `model/` | the error model (thermometer_model.py), its block runs and decks, and the model_error and model_fit benches |
| `flow/` | the stock OpenROAD flow's configuration, SDC, run script and timing script of the control logic |
| `benches/` | ngspice decks (conversion, powerup, wake, pd_current, restart, line, line_range, startup, core_dc, ramp_start, noise, single_conversion, logic_supply, capacitance, and the remote channels' ground_shift, mux_leakage_shift, converter_temp_shift, coupling_shift, channel_switch_up, channel_switch_down and remote_supply), their shared parts (bench_top.inc, line_top.inc, channel_zero.inc, channel_switch.inc, and remote_line.inc with the 2 mm Metal2 line and a remote core), the temperature-sweep runner sweep.py, the noise runner noise.py, cpu_time.py, the gate netlist's typer gate_netlist.py, the conversion bench's post logic_supply.py, the crossed corners crossings.toml and the capacitance bench's configuration capacitance.toml, both outside CI |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the sweep runner, the noise runner, the rule check, the model, the flow script's report reading, the gate netlist's typer, the logic's supply post and the plot scripts' readers, the logic benches, planted faults and hand-written test cases |
| `doc/` | datasheet, design review table, design notes, the datasheet pictures with their scripts, and bench_times.py, which reads each bench's time from a signoff output folder |

## 5 References

The design started from two published papers, cited here in translation from Korean.

- A Study on the Temperature Sensing Circuit Using MOS Applicable for IC Internal Temperature
  Measurement, section II (main body), for MOS devices below threshold used in place of a
  bipolar junction to sense temperature.
- A Design of Temperature Sensor Circuit Using CMOS Process, section 2-2 (temperature sensor
  control circuit), for comparing the sensor voltage with a ramp and counting clock edges over
  the resulting pulse width.

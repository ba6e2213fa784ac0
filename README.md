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
               PD_A, START                 AWAKE
              +--------------------------+----------------------------+
              v                          v                            |
            +-----------+  VTEMP   +------------+  CMP   +-------------------+
            | ptat_core |--------->| comparator |------->| thermometer_ctrl  |--> CODE[9:0]
            +-----------+      +-->|  (INP,INM) |        |  sync, counter,   |--> VALID, OVERFLOW,
                               |   +------------+        |  range, sequence, |    UNDERFLOW
 IREF  +----------+  RAMP      |         ^ VBP           |  sleep, wake      |
 ----->| ramp_gen |------------+         |               +-------------------+
       |  (cmim)  |----------------------+                 |RAMP_RST |RAMP_FAST   <-- CLK, RST_N, ENABLE,
       +----------+<-------------------------------------------------+                RANGE, PD
```

A power-down pin, PD, stops the core, the comparator and the logic's clock between readings,
and the first code after a wake is a good one. Every analog block is transistors. The ramp
generator and the comparator are schematics with estimated wire loads. The PTAT core is drawn by
a gdstk script (`layout/ptat_core.py`, 195.0 by 218.2 um, picture in `doc/ptat_core_layout.png`), signed off on its own by
`signoff/ptat_core.toml`, and simulated from its extracted netlist in every bench. The
datasheet, `doc/datasheet.rst`, gives the pins, the operation, the host's rules and the
characteristics of each block.

## 1 Results

The table gives each row of the specification, and the project's own rows, at each corner, from
the CI run of `signoff run signoff/thermometer.toml` (`make test`) on a clean clone of commit
8aac9ad, whose last line was SIGNOFF OPEN with pd_current alone open, as signoff/pending lists.
The source column names the bench and what it simulates. In the transistor benches the PTAT core
is extracted from its layout (capacitance only), the other blocks are schematics (kit devices,
junction areas from the models, cparasitic wire loads) and the control logic runs in d_cosim. The
model rows come from the behavioural model in `model/`, which takes its parameters from its own
runs of the same blocks at the same corner and sample. signoff calls the netlist of the whole
circuit 'schematic' even with the core extracted. The corners are tt (1.2 V, 27 C), slow (ss,
1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 125 C, passives bcs). Mismatch rows give the
worst of their samples. The rows of the start-up, restart and wake benches come instead from
single-bench runs (`signoff sim signoff/thermometer.toml BENCH --corner C`) after the wake kick
got its own node and the wake bench its fast range (design notes, sections 14.5 and 14.6). Every
other bench gave the figures of the CI run again in such runs, except three mismatch spreads and
the model's trimmed error at the fast corner, 1.76 C against 1.77 C (design notes, section 14.2).

| Row | Limit | tt | slow | fast | Source | State |
|---|---|---|---|---|---|---|
| fast_monotonic, least fast code step per 15 C | at least 1 | 6 | 7 | 6 | fast_sweep, whole circuit | met |
| conversion_typical, untrimmed fine reading at 27 C | at most 5 C | 1.69 C | | | conversion, whole circuit | met |
| fine_sensitivity, least fine slope | at least 1.5 codes/C | 1.80 | 1.97 | 1.68 | fine_span, whole circuit | met |
| fine_code_min | at least 1 | 477 | 525 | 427 | fine_span, whole circuit | met |
| fine_code_max | at most 1022 | 782 | 857 | 709 | fine_span, whole circuit | met |
| trimmed_error, fine error after the 0 and 85 C trim | at most 2.5 C | 1.41 C | 1.57 C | 1.77 C | model_error, model | met |
| trimmed_error_mismatch, ten samples, every sample | at most 2.5 C | 1.64 C | | | model_error, model | met |
| trimmed_error_stretch | at most 1.5 C | 1.41 C | 1.57 C | 1.77 C | model_error, model | printed (stretch), missed at slow and fast |
| model_agreement, model against transistor fast codes | at most 1 code | 0 | 1 | 0 | model_fit, model and whole circuit | met |
| untrimmed_spread, sigma of the fine code at 27 C, 12 samples | report | 6.51 codes | | | conversion, whole circuit | printed (stretch) |
| supply_shift, fine crossing moved by 1.08 to 1.32 V | at most 1 C | 0.68 C | 0.70 C | 0.81 C | line, analog blocks | met |
| supply_shift_mismatch, six samples, every sample (project) | at most 1 C | 0.69 C | | | line, analog blocks | met |
| supply_current, larger of the two ranges | at most 40 uA | 25.54 uA | | | conversion, with the logic's gate netlist on transistors | met |
| core_settling | at most 5 us | 1.76 us | 3.15 us | 2.79 us | startup, extracted core | met |
| core_settling_mismatch, ten samples, every sample (project) | at most 5 us | 1.82 us | 3.22 us | 3.05 us | startup, extracted core | met |
| startup_idle_current | at most 1 nA | 0.0035 nA | 0.0000045 nA | 0.54 nA | startup, extracted core | met |
| startup_idle_mismatch, ten samples, every sample (project) | at most 1 nA | 0.0039 nA | 0.0000046 nA | 0.63 nA | startup, extracted core | met |
| code_spread, three fine codes after the power-up wait (project) | at most 1 code | 0 | 0 | 0 | powerup, whole circuit | met |
| reading_noise, one reading from 1 Hz, .noise estimate (project) | at most 0.14 C rms | 0.118 | 0.104 | 0.136 | noise, analog blocks | met |
| flicker_noise, 1 Hz to 10 kHz, .noise estimate (project) | at most 0.1 C rms | 0.071 | 0.066 | 0.076 | noise, analog blocks | met |
| pd_current, asleep with CLK at 10 MHz and IREF running (project) | at most 2 uA | 1.26 uA | 1.09 uA | 6.54 uA | pd_current, analog top and the logic's gate netlist on transistors | met at tt and slow; open at fast (signoff/pending) |
| wake_time, PD falling to the first ramp release (project) | at most 40 us | 37.0 us | 37.0 us | 37.0 us | wake, whole circuit | met |
| wake_code_spread, first fine code after 1 ms and 100 ms asleep (project) | at most 1 code | 0 | 0 | 0 | wake, whole circuit | met |
| wake_fast_code_spread, first fast code after 100 us asleep (project) | at most 1 code | 0 | 0 | 1 | wake, whole circuit | met |
| restart_time, dead loop woken with START (project) | at most 5 us | 3.28 us | 3.31 us | 3.29 us | restart, extracted core | met |
| restart_time_mismatch, ten samples, every sample (project) | at most 5 us | 3.28 us | 3.54 us | 3.29 us | restart, extracted core | met |
| restart_time_brownout, VDD alone to 0 V for 50 us, no START (project) | at most 50 us | 1.04 us | 2.73 us | 1.76 us | restart, extracted core | met |
| logic_bench, failed checks | 0 | 0 | | | logic_sim, RTL in Icarus | met |
| logic_reset, outputs unknown after reset | 0 | 0 | | | logic_sim, RTL in Icarus | met |
| logic_routed, violations after the stock flow | 0 | 0 | | | logic_flow, routed layout | met |
| logic_setup_slack, worst of the slow and fast corners, 5 % derate | at least 0 ns | 9.65 ns | | | logic_flow, routed layout | met |
| logic_hold_slack, worst of the slow and fast corners, 5 % derate | at least 0 ns | 0.139 ns | | | logic_flow, routed layout | met |

The slack rows stand in the tt column because the flow script times both corners itself: the
setup slack is 9.65 ns at the slow corner and 9.86 ns at the fast one, the hold slack 0.398 ns
and 0.139 ns, and the clock gate's enable is timed as a clock gating check with 98.4 and 99.2 ns
of setup slack. The drawn core takes 42550 um2 (`signoff run signoff/ptat_core.toml`, which also
runs its DRC, LVS and the startup bench at the three corners, and ends SIGNOFF PASS). The logic
takes 179 cells of 3215 um2, one of them the kit clock gate, in a core of 10239 um2.

Of the 25.54 uA of supply_current, 14.83 uA is the analog blocks and the crossing cells, from
the conversion deck, and 10.71 uA is the control logic, which the deck's post adds from the
flow's synthesised gate netlist on the kit's transistors. The post does not simulate the whole
conversions on transistors, since the gate netlist costs 75 to 120 s of one core per
microsecond. It runs one short conversion of the gate netlist, takes the charge of one clock in
each phase, and carries it to the clock counts of the deck's conversions (design notes, section
7.6). The logic's share was 8.69 uA before the power-down; its flops and clock gate add the
rest (design notes, section 11.11). The mismatch samples of the bench skip the post, since they judge only
the code's spread.

Asleep, the thermometer draws 1.26 uA at tt (0.73 uA analog with IREF, 0.53 uA logic) and 0.71
uA with CLK stopped. At the fast corner the logic's 132 cells leak 4.3 uA with CLK stopped, so
pd_current reads 6.54 uA there against its 2 uA; the row stays open in signoff/pending (design
notes, sections 13.7 and 14.8). After 20 ms asleep the analog share settles to 0.65 uA at tt
and slow and 0.93 uA at fast, against 0.73, 0.72 and 1.07 uA in the row's window, and even a
logic that leaked nothing would leave the row at 2.24 uA at fast with CLK running, so the row
is out of reach without a switched logic supply. The wake takes 37.0 us from PD's fall to the
first ramp release at every corner, and the first fine code after 1 ms and after 100 ms asleep
equals the steady code at every corner. On the fast range the first code after 100 us asleep
equals the next one at tt and slow and reads one code high at fast, where the first fast ramp
after a wake runs 0.3 % slow while the ramp mirror's gate settles (design notes, section 14.6).
V_TEMP is not held while asleep; it settles from 0 V during the wake and the ramp's first 42 us
(design notes, section 13.1).

The noise part of the trimmed error is an estimate: ngspice has no periodic noise analysis, so
it comes from .noise of the three blocks at the corner's own temperature, with ten years of
flicker wander between trim and reading (design notes, section 12.2). The model takes the error
on a 0.1 C grid, which at the fast corner sees a tooth of the quantisation's sawtooth that the
earlier whole-degree grid missed (design notes, section 12.8). The stretch row of 1.5 C is met
at tt only.

`signoff/pending`, which CI prints, holds one row, pd_current, open at the fast corner. The five
planted faults are startup_lv_pullup (circuit, caught by startup_idle_current), reset_switch_lv
(circuit, caught by the model's trimmed_error), start_unconnected (circuit, the wake kick's level
shifter input off START, caught by restart_time), pair_diode_open (layout, caught by LVS of the
core) and count_latency (logic, caught by logic_bench). `make plots` draws the datasheet's
pictures in `doc/` from the run folders of the last `make test`, and the pictures now in `doc/`
come from the CI run above.

## 2 Views of the control logic

The control logic is simulated in four views, each in the benches below. `make gates` has
Yosys write the flow's synthesised netlist as JSON and `benches/gate_netlist.py` types it out as
a SPICE subcircuit on the kit's cells, with each cell's pin order from the kit's own netlist.

| View of the logic | Benches | What it gives |
|---|---|---|
| RTL in ngspice's d_cosim, through Icarus | conversion, powerup, wake, fast_sweep, fine_span, model_fit (whole circuit) | codes and timing of the whole circuit; the logic draws no current |
| RTL in Icarus alone | logic_sim | logic_bench and logic_reset |
| the flow's synthesised gate netlist on the kit's transistors | the post of the conversion bench, `benches/logic_supply.py`, and pd_current | the logic's share of supply_ua, and of the sleep current |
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

The whole `.ci/run` took 29 minutes 1 second on 8 cores in its run on a clean clone of commit 8aac9ad,
with the package installation, and ended signoff/ptat_core.toml with SIGNOFF PASS and
signoff/thermometer.toml with SIGNOFF OPEN, pd_current alone open. The run before it, of commit
158dbec, which ran the two configurations one after the other, took 30 minutes 41 seconds with
202 minutes of CPU (user time), and gave the same figures. The power-down added the wake,
pd_current and restart benches and one planted fault; the sweeps now run all their temperatures
at once (design notes, section 6.8).

Every deck ends its control block with ngspice's rusage, which in this build prints elapsed
time, and with `benches/cpu_time.py`, which prints the ngspice process's own CPU time, so that a
run's figure holds however many runs share the machine (design notes, section 14.1).
`python3 doc/bench_times.py FOLDER...` sums those lines by bench and corner over one or more
signoff output folders; a command that runs no ngspice (logic_sim, logic_flow) shows its wall
time from its log's file stamps. The table gives each bench's CPU minutes from single-bench runs
of this commit (`signoff sim signoff/thermometer.toml BENCH --corner C`, with the rows' mismatch
samples where the bench has them), 125.0 minutes in all, against 219.6 minutes of user time for
the whole CI run of commit 8aac9ad. The model_error samples ran while its ramp runs used KLU,
which changed their CPU time by under 2 %. The decks of the whole circuit, the line bench and the
restart bench solve with KLU, and the conversion and powerup decks halt three clocks after their
last VALID (design notes, sections 14.2 and 14.3).

| Bench | tt | slow | fast | tt samples | slow samples | fast samples | Total | Longest run, wall |
|---|---|---|---|---|---|---|---|---|
| conversion | 6.0 |  |  | 11.1 (12 runs) |  |  | 17.1 | 5.0 |
| fast_sweep | 2.7 | 2.9 | 2.5 |  |  |  | 8.1 | 0.3 |
| fine_span | 4.5 | 4.9 | 4.4 |  |  |  | 13.9 | 0.9 |
| line | 0.7 | 0.6 | 0.8 | 4.2 (6 runs) |  |  | 6.3 | 0.8 |
| model_error | 1.0 | 0.9 | 1.1 | 9.5 (10 runs) |  |  | 12.6 | 0.2 |
| model_fit | 3.9 | 4.2 | 3.9 |  |  |  | 12.0 | 0.3 |
| noise | 0.1 | 0.1 | 0.1 |  |  |  | 0.3 | 0.1 |
| pd_current | 4.1 | 4.0 | 3.9 |  |  |  | 11.9 | 4.1 |
| powerup | 2.6 | 2.3 | 3.8 |  |  |  | 8.7 | 3.8 |
| restart | 0.2 | 0.2 | 0.2 | 2.2 (10 runs) | 2.2 (10 runs) | 2.2 (10 runs) | 7.2 | 0.2 |
| startup | 0.5 | 0.9 | 0.4 | 4.4 (10 runs) | 4.6 (10 runs) | 4.4 (10 runs) | 15.2 | 0.9 |
| wake | 3.9 | 3.9 | 3.8 |  |  |  | 11.7 | 4.0 |

With the planted faults, the flow, the core's sign-off and the unit tests, the whole CI should
take about 140 CPU minutes, under 18 minutes of 8 cores plus the package installation (design
notes, section 14.4); it was not run with these changes.

## 4 Files

The files of the project are laid out as follows.

| Path | Contents |
|---|---|
| `spice/` | hand-written subcircuits: ptat_core, ramp_gen, comparator and the analog top thermometer_analog |
| `layout/` | the gdstk script that draws the PTAT core, and rule_check.py, which measures LU.b and the wide-metal spacing of SG13G2 on a GDS |
| `rtl/` | the control logic thermometer_ctrl, its d_cosim wrapper, and kit_models.py, which copies the kit's clock gate model for Icarus |
| `model/` | the error model (thermometer_model.py), its block runs and decks, and the model_error and model_fit benches |
| `flow/` | the stock OpenROAD flow's configuration, SDC, run script and timing script of the control logic |
| `benches/` | ngspice decks (conversion, powerup, wake, pd_current, restart, line, startup, core_dc, ramp_start, noise, single_conversion, logic_supply, capacitance), the temperature-sweep runner sweep.py, the noise runner noise.py, cpu_time.py, which each deck calls to print its run's CPU time, the gate netlist's typer gate_netlist.py, the conversion bench's post logic_supply.py, the crossed corners crossings.toml and the capacitance bench's configuration capacitance.toml, both outside CI |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the sweep runner, the noise runner, the rule check, the model, the flow script's report reading, the gate netlist's typer, the logic's supply post and the plot scripts' readers, the logic benches, planted faults and hand-written test cases |
| `doc/` | datasheet, design review table, design notes, the datasheet pictures with their scripts, and bench_times.py, which reads each bench's CPU time from signoff output folders |

## 5 References

The design started from two published papers, cited here in translation from Korean.

- A Study on the Temperature Sensing Circuit Using MOS Applicable for IC Internal Temperature
  Measurement, section II (main body), for MOS devices below threshold used in place of a
  bipolar junction to sense temperature.
- A Design of Temperature Sensor Circuit Using CMOS Process, section 2-2 (temperature sensor
  control circuit), for comparing the sensor voltage with a ramp and counting clock edges over
  the resulting pulse width.

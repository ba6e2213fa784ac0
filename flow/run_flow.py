#!/usr/bin/env python3
# ============================================================================
# run_flow.py   stock OpenROAD flow and sign-off figures of the logic
# ============================================================================

import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
CONFIG   = FLOW_DIR / "config.mk"
SDC      = FLOW_DIR / "thermometer_ctrl.sdc"
TIMING   = FLOW_DIR / "time_corner.tcl"

DESIGN    = "thermometer_ctrl"
PLATFORM  = "ihp-sg13g2"
VARIANT   = "base"
NUM_CORES = 3

TIMING_TIMEOUT_S = 300

# Each make target of the flow with its own bound in seconds, well above
# its run on this machine (synthesis 4 s, routing 36 s), and the flow's
# target that clears a step stopped half way. Yosys's ABC pass can hang
# for good, rarely, so a step that passes its bound is stopped and rerun
# once; a second time fails.
STEPS = {
    "synth":     (40,  "clean_synth"),
    "floorplan": (120, "clean_floorplan"),
    "place":     (180, "clean_place"),
    "cts":       (180, "clean_cts"),
    "route":     (420, "clean_route"),
    "finish":    (180, "clean_finish"),
    "drc":       (240, None),
}
FLOW_STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")

# seconds between the stop signal and the kill of what is left
STOP_GRACE_S  = 5
CLEAN_BOUND_S = 60

TOOLS = ["make", "yosys", "openroad", "klayout"]

# Yosys's ABC pass hangs for good without TERM when TMPDIR is long: ABC
# echoes 'source $TMPDIR/yosys-abc-XXXXXX/abc.script', and a line near 80
# characters stalls yosys on its pipe. Each run therefore gets a fresh
# folder directly under /tmp, whatever the work folder's depth.
TEMPORARY_ROOT   = "/tmp"
TEMPORARY_PREFIX = "orfs-"
TEMPORARY_BOUND  = 30

# the kit's clock gate that rtl/thermometer_ctrl.sv instances
CLOCK_GATE  = "sg13g2_lgcp_1"
CLOCK_GATES = 1

CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Rules behind the KLayout deck's densityRules switch. They judge global and
# 800 um window densities, which the chip's own fill sets, not a block alone.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g", "LBE.i",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}

# final report's electrical counts
DRV_METRICS = [
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
]


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading reports
# ----------------------------------------------------------------------------

def count(value, what):
    # ORFS writes -1 for a count it did not take, which must never lower a sum
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{what} is not a count: {value!r}")
    return value


def route_drc_violations(report, metrics):
    entries = len(re.findall(r"^violation type:", report, re.M))
    if report.strip() and entries == 0:
        raise FlowError("the routing DRC report has lines but no violation entry")

    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("the routing metrics give no DRC count")
    logged = count(metrics["detailedroute__route__drc_errors"], "the routing DRC count")
    if logged != entries:
        raise FlowError(f"the routing DRC report lists {entries} violations, its metrics {logged}")
    return entries


def antenna_violations(route_log, report):
    # last check wrote the report
    nets = re.findall(r"\[INFO ANT-0002\] Found (-?\d+) net violations\.", route_log)
    if not nets:
        raise FlowError("the routing log holds no antenna check")
    violations = count(int(nets[-1]), "the antenna net count")

    if (violations == 0) != (report.strip() == ""):
        raise FlowError(f"the antenna report disagrees with the log's {violations} nets")
    return violations


def drv_violations(final_metrics):
    total = 0
    for name in DRV_METRICS:
        if name not in final_metrics:
            raise FlowError(f"the final report has no {name}")
        total += count(final_metrics[name], name)
    return total


def layout_drc_violations(database, log):
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC database does not parse: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the KLayout DRC database has no item list")

    # items by rule
    rules = density = 0
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise FlowError("a KLayout DRC item has no rule")
        if category.strip("'") in DENSITY_RULES:
            density += 1
        else:
            rules += 1

    # log's total
    totals = re.findall(r"^Number of DRC errors: (-?\d+)$", log, re.M)
    if not totals:
        raise FlowError("the KLayout DRC log gives no total")
    total = count(int(totals[-1]), "the KLayout DRC total")
    if total != rules + density:
        raise FlowError(f"the KLayout DRC database holds {rules + density} items, its log {total}")
    return rules, density


def worst_slack(report, check):
    found = re.findall(rf"^worst slack {check} (\S+)$", report, re.M)
    if len(found) != 1:
        raise FlowError(f"the timing report gives {len(found)} worst {check} slacks")
    if not re.fullmatch(r"-?\d+\.\d+", found[0]):
        raise FlowError(f"the worst {check} slack is not a number: {found[0]}")
    slack = float(found[0])
    if not math.isfinite(slack):
        raise FlowError(f"the worst {check} slack is {found[0]}")
    return slack


def check_timing_report(report):
    if not re.search(r"^timing complete$", report, re.M):
        raise FlowError("the timing session stopped before its end")

    setup = re.search(r"^check_setup begin$(.*?)^check_setup end$", report, re.M | re.S)
    if setup is None:
        raise FlowError("the timing report has no check_setup section")
    if setup.group(1).strip():
        raise FlowError(f"check_setup is not clean:\n{setup.group(1).strip()}")

    # only unconnected outputs may lack parasitics
    annotation = re.search(r"^Found (\d+) unannotated drivers\.$(.*?)^Found (\d+) partially",
                           report, re.M | re.S)
    if annotation is None:
        raise FlowError("the timing report has no parasitic annotation")
    if int(annotation.group(3)) != 0:
        raise FlowError(f"{annotation.group(3)} drivers are partially annotated")
    unannotated = set(annotation.group(2).split())
    if len(unannotated) != int(annotation.group(1)):
        raise FlowError("the list of unannotated drivers does not match its count")
    unconnected = set(re.findall(r"^unconnected output (\S+)$", report, re.M))
    missing = sorted(unannotated - unconnected)
    if missing:
        raise FlowError(f"nets without parasitics: {' '.join(missing)}")


# The gate's count in the routed design, and the slack of the clock gating
# check on its enable, setup and hold
def clock_gate_slacks(report):
    counts = re.findall(r"^clock gates (\d+)$", report, re.M)
    if len(counts) != 1:
        raise FlowError(f"the timing report gives {len(counts)} clock gate counts")
    if int(counts[0]) != CLOCK_GATES:
        raise FlowError(f"the routed design holds {counts[0]} {CLOCK_GATE} cells, not {CLOCK_GATES}")

    slacks = {}
    for check in ("setup", "hold"):
        sections = re.findall(rf"^clock gate {check} begin$(.*?)^clock gate {check} end$", report, re.M | re.S)
        if len(sections) != CLOCK_GATES:
            raise FlowError(f"the timing report has {len(sections)} clock gate {check} sections")
        section = sections[0]
        if not re.search(r"^Endpoint: \S+ \(rising clock gating-check end-point clocked by clk\)$",
                         section, re.M):
            raise FlowError(f"STA does not time the clock gate's enable as a clock gating check ({check})")
        found = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$", section, re.M)
        if len(found) != 1:
            raise FlowError(f"the clock gate {check} section gives {len(found)} slacks")
        slack = float(found[0][0])
        if (slack < 0) != (found[0][1] == "VIOLATED"):
            raise FlowError(f"the clock gate {check} slack {found[0][0]} disagrees with {found[0][1]}")
        slacks[check] = slack
    return slacks["setup"], slacks["hold"]


def synthesised_gates(netlist):
    found = len(re.findall(rf"^\s*{CLOCK_GATE}\s", netlist, re.M))
    if found != CLOCK_GATES:
        raise FlowError(f"synthesis left {found} {CLOCK_GATE} cells, not {CLOCK_GATES}")
    return found


def worst_over_corners(slacks):
    # both corners or none
    missing = [corner for corner in CORNER_LIBERTY if corner not in slacks]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return min(slacks[corner] for corner in CORNER_LIBERTY)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}")


# ----------------------------------------------------------------------------
# Bounded runs
# ----------------------------------------------------------------------------

class StepTimeout(FlowError):
    pass


# The command gets a process group of its own, so that a stop reaches make,
# yosys and the yosys-abc that yosys started
def run_bounded(command, log, bound_s, **options):
    with open(log, "a") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True, **options)
        try:
            return process.wait(timeout=bound_s)
        except subprocess.TimeoutExpired:
            stop_group(process)
            raise StepTimeout(f"passed its {bound_s} s bound") from None
        except BaseException:
            # a stop of this script stops the step too
            stop_group(process)
            raise


def stop_group(process):
    # SIGTERM first, so that make deletes the target it was writing
    signal_group(process, signal.SIGTERM)
    try:
        process.wait(timeout=STOP_GRACE_S)
    except subprocess.TimeoutExpired:
        pass

    # whatever is left, such as a yosys-abc blocked on its pipe
    signal_group(process, signal.SIGKILL)
    process.wait()


def signal_group(process, sent):
    try:
        os.killpg(process.pid, sent)
    except ProcessLookupError:
        pass


# One run and at most one rerun after a time-out; clear runs before the
# rerun. Returns the number of reruns.
def run_with_rerun(what, command, log, bound_s, clear=None, **options):
    for attempt in (1, 2):
        try:
            status = run_bounded(command, log, bound_s, **options)
        except StepTimeout as error:
            if attempt == 2:
                note(log, f"{what} {error} again and was stopped; no further rerun")
                raise FlowError(f"{what} {error} on its rerun too, log in {log}") from None
            note(log, f"{what} {error} and was stopped; rerunning it once")
            if clear is not None:
                clear()
            continue
        if status != 0:
            raise FlowError(f"{what} stopped with exit status {status}, log in {log}")
        return attempt - 1


def note(log, line):
    print(f"run_flow: {line}", file=sys.stderr)
    with open(log, "a") as output:
        output.write(f"\nrun_flow: {line}\n")


# ----------------------------------------------------------------------------
# Running the tools
# ----------------------------------------------------------------------------

class Run:

    def __init__(self, work):
        self.work      = Path(work).resolve()
        self.flow_home = Path(os.environ.get("FLOW_HOME", ""))
        self.results   = self.work / "results" / PLATFORM / DESIGN / VARIANT
        self.reports   = self.work / "reports" / PLATFORM / DESIGN / VARIANT
        self.logs      = self.work / "logs" / PLATFORM / DESIGN / VARIANT
        self.temporary = None

    # Yosys keeps merged Liberty in the temporary folder across runs, so a
    # run's own folder, removed on leaving, keeps runs apart as well
    def __enter__(self):
        self.temporary = Path(tempfile.mkdtemp(prefix=TEMPORARY_PREFIX, dir=TEMPORARY_ROOT))
        if len(str(self.temporary)) > TEMPORARY_BOUND:
            self.__exit__(None, None, None)
            raise FlowError(f"the temporary folder {self.temporary} is longer than "
                            f"{TEMPORARY_BOUND} characters")
        return self

    def __exit__(self, kind, value, trace):
        if self.temporary is not None:
            shutil.rmtree(self.temporary, ignore_errors=True)
        return False

    def environment(self):
        if self.temporary is None or not self.temporary.is_dir():
            raise FlowError("the run has no temporary folder")
        environment = dict(os.environ)

        # make's own flags from an enclosing make would reach the flow's make
        for name in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES"):
            environment.pop(name, None)

        environment["TMPDIR"] = str(self.temporary)
        return environment

    def check_tools(self):
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"missing tool: {' '.join(missing)}")
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        if not (self.flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    def make_command(self, target):
        return ["make", "-f", str(self.flow_home / "Makefile"),
                f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={self.work}",
                f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={NUM_CORES}", target]

    # A 'name = number' line on stdout reads as a figure, so the flow's
    # output goes to its log alone
    def make(self, target, bounds=None):
        bound_s, clean = STEPS[target]
        if bounds and target in bounds:
            bound_s = bounds[target]
        log = self.work / f"{target}.log"
        log.write_text("")
        print(f"run_flow: make {target}, bound {bound_s} s, log in {log}", file=sys.stderr)

        def clear():
            if clean is not None:
                status = run_bounded(self.make_command(clean), log, CLEAN_BOUND_S,
                                     cwd=self.work, env=self.environment())
                if status != 0:
                    raise FlowError(f"make {clean} stopped with exit status {status}, log in {log}")
            if target == "drc":
                for path in (self.reports / "6_drc.lyrdb", self.reports / "6_drc_count.rpt",
                             self.logs / "6_drc.log"):
                    path.unlink(missing_ok=True)

        return run_with_rerun(f"make {target}", self.make_command(target), log, bound_s, clear,
                              cwd=self.work, env=self.environment())

    def time_corner(self, corner):
        liberty = self.flow_home / "platforms" / PLATFORM / "lib" / CORNER_LIBERTY[corner]
        environment = self.environment()
        environment.update(TIME_ODB=str(self.results / "6_final.odb"),
                           TIME_SPEF=str(self.results / "6_final.spef"),
                           TIME_SDC=str(SDC),
                           TIME_LIBERTY=str(liberty))
        # inputs present
        for name in ("TIME_ODB", "TIME_SPEF", "TIME_LIBERTY"):
            if not Path(environment[name]).is_file():
                raise FlowError(f"missing {environment[name]}")

        log = self.work / f"timing_{corner}.log"
        try:
            process = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(TIMING)],
                                     cwd=self.work, env=environment, capture_output=True,
                                     text=True, timeout=TIMING_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"timing at {corner} ran past {TIMING_TIMEOUT_S} s")
        report = process.stdout + process.stderr
        log.write_text(report)
        if process.returncode != 0:
            raise FlowError(f"timing at {corner} stopped with exit status {process.returncode}, log in {log}")

        check_timing_report(report)
        return worst_slack(report, "max"), worst_slack(report, "min"), clock_gate_slacks(report)

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------

    def measure(self):
        route_metrics = read_json(self.logs / "5_2_route.json")
        final_metrics = read_json(self.logs / "6_report.json")

        # 'Routed with no violation' counts the routing DRC, the antenna nets,
        # the final report's slew, capacitance and fanout violations and the
        # KLayout deck's rules other than the chip-level densities
        route_drc = route_drc_violations(read_text(self.reports / "5_route_drc.rpt"), route_metrics)
        antenna   = antenna_violations(read_text(self.logs / "5_2_route.log"),
                                       read_text(self.reports / "drt_antennas.log"))
        drv       = drv_violations(final_metrics)
        layout, density = layout_drc_violations(read_text(self.reports / "6_drc.lyrdb"),
                                                read_text(self.logs / "6_drc.log"))

        # each corner in its own session
        setup, hold, gate = {}, {}, {}
        for corner in CORNER_LIBERTY:
            setup[corner], hold[corner], gate[corner] = self.time_corner(corner)

        figures = {
            "violations":              route_drc + antenna + drv + layout,
            "setup_slack_ns":          worst_over_corners(setup),
            "hold_slack_ns":           worst_over_corners(hold),
            "route_drc_violations":    route_drc,
            "antenna_violations":      antenna,
            "drv_violations":          drv,
            "layout_drc_violations":   layout,
            "density_drc_violations":  density,
        }
        for corner in CORNER_LIBERTY:
            figures[f"setup_slack_{corner}_ns"] = setup[corner]
            figures[f"hold_slack_{corner}_ns"]  = hold[corner]
        for corner in CORNER_LIBERTY:
            figures[f"gate_setup_slack_{corner}_ns"] = gate[corner][0]
            figures[f"gate_hold_slack_{corner}_ns"]  = gate[corner][1]
        figures["clock_gates"] = CLOCK_GATES

        # size of the block
        for figure, metric in (("cell_count",     "finish__design__instance__count__stdcell"),
                               ("flop_count",     "finish__design__instance__count__class:sequential_cell"),
                               ("cell_area_um2",  "finish__design__instance__area__stdcell"),
                               ("core_area_um2",  "finish__design__core__area")):
            if not isinstance(final_metrics.get(metric), (int, float)):
                raise FlowError(f"the final report has no {metric}")
            figures[figure] = final_metrics[metric]
        return figures


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def step_bound(text):
    step, _, seconds = text.partition("=")
    if step not in STEPS or not seconds.replace(".", "", 1).isdigit() or not float(seconds) > 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not STEP=SECONDS with a step of {', '.join(STEPS)}")
    return step, float(seconds)


def flow(run, synth_only, bounds):
    run.check_tools()
    if synth_only:
        reruns = run.make("synth", bounds)
        netlist = run.results / "1_2_yosys.v"
        if not netlist.is_file():
            raise FlowError(f"synthesis left no {netlist}")
        synthesised_gates(read_text(netlist))
        print(f"run_flow: netlist in {netlist}", file=sys.stderr)
        return {"reruns": reruns}

    # LVS is left out. The flow's make lvs fails as installed: the platform
    # names no LVS deck, and the target only writes 'LVS not supported on
    # this platform' where its result belongs.
    start = time.monotonic()
    reruns = 0
    for step in FLOW_STEPS + ("drc",):
        reruns += run.make(step, bounds)
        if step == "synth":
            synthesised_gates(read_text(run.results / "1_2_yosys.v"))
    figures = run.measure()
    figures["flow_seconds"] = round(time.monotonic() - start)
    figures["reruns"] = reruns
    return figures


def stopped(number, frame):
    raise SystemExit(128 + number)


def main(argv=None):
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of the control logic")
    parser.add_argument("--work", help="work folder, emptied first (default: $SIGNOFF_DIR/orfs)")
    parser.add_argument("--synth-only", action="store_true", help="run the synthesis alone")
    parser.add_argument("--bound", type=step_bound, action="append", default=[],
                        help="STEP=SECONDS in place of a step's own bound, for tests")
    arguments = parser.parse_args(argv)
    bounds = dict(arguments.bound)

    # work folder
    if arguments.work:
        work = Path(arguments.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        print("run_flow: give --work, or run under signoff", file=sys.stderr)
        return 1

    # nothing of an earlier run is read
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # a stop from outside unwinds, so the temporary folder goes too
    previous = signal.signal(signal.SIGTERM, stopped)
    try:
        with Run(work) as run:
            figures = flow(run, arguments.synth_only, bounds)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    finally:
        signal.signal(signal.SIGTERM, previous)

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

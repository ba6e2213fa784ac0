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
import subprocess
import sys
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

FLOW_TIMEOUT_S   = 1800
TIMING_TIMEOUT_S = 300

TOOLS = ["make", "yosys", "openroad", "klayout"]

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
# Running the tools
# ----------------------------------------------------------------------------

class Run:

    def __init__(self, work):
        self.work      = Path(work).resolve()
        self.flow_home = Path(os.environ.get("FLOW_HOME", ""))
        self.results   = self.work / "results" / PLATFORM / DESIGN / VARIANT
        self.reports   = self.work / "reports" / PLATFORM / DESIGN / VARIANT
        self.logs      = self.work / "logs" / PLATFORM / DESIGN / VARIANT

    def environment(self):
        environment = dict(os.environ)

        # make's own flags from an enclosing make would reach the flow's make
        for name in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES"):
            environment.pop(name, None)

        # Yosys keeps merged Liberty in the temporary folder across runs, so
        # each run gets its own temporary folder inside the work folder
        temporary = self.work / "tmp"
        temporary.mkdir(parents=True, exist_ok=True)
        environment["TMPDIR"] = str(temporary)
        return environment

    def check_tools(self):
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"missing tool: {' '.join(missing)}")
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        if not (self.flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    def make(self, target, log_name):
        command = ["make", "-f", str(self.flow_home / "Makefile"),
                   f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={self.work}",
                   f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={NUM_CORES}", target]
        # A 'name = number' line on stdout reads as a figure, so the flow's
        # output goes to its log alone
        log = self.work / log_name
        print(f"run_flow: make {target}, log in {log}", file=sys.stderr)
        with open(log, "w") as output:
            try:
                process = subprocess.run(command, cwd=self.work, env=self.environment(),
                                         stdout=output, stderr=subprocess.STDOUT,
                                         timeout=FLOW_TIMEOUT_S)
            except subprocess.TimeoutExpired:
                raise FlowError(f"make {target} ran past {FLOW_TIMEOUT_S} s, log in {log}")
        if process.returncode != 0:
            raise FlowError(f"make {target} stopped with exit status {process.returncode}, log in {log}")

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
        return worst_slack(report, "max"), worst_slack(report, "min")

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
        setup, hold = {}, {}
        for corner in CORNER_LIBERTY:
            setup[corner], hold[corner] = self.time_corner(corner)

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

def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of the control logic")
    parser.add_argument("--work", help="work folder, emptied first (default: $SIGNOFF_DIR/orfs)")
    parser.add_argument("--synth-only", action="store_true", help="run the synthesis alone")
    arguments = parser.parse_args()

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
    run = Run(work)

    try:
        run.check_tools()
        if arguments.synth_only:
            run.make("synth", "synth.log")
            netlist = run.results / "1_2_yosys.v"
            if not netlist.is_file():
                raise FlowError(f"synthesis left no {netlist}")
            print(f"run_flow: netlist in {netlist}", file=sys.stderr)
            return 0

        # LVS is left out. The flow's make lvs fails as installed: the platform
        # names no LVS deck, and the target only writes 'LVS not supported on
        # this platform' where its result belongs.
        start = time.monotonic()
        run.make("finish", "flow.log")
        run.make("drc", "drc.log")
        figures = run.measure()
        figures["flow_seconds"] = round(time.monotonic() - start)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

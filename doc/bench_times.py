#!/usr/bin/env python3
# ============================================================================
# bench_times.py   CPU time of each bench and corner
# ============================================================================
# Every deck ends its control block with rusage, which in this ngspice build
# prints elapsed time, and benches/cpu_time.py, which prints the process's
# own CPU time. The CPU time of a run is read from that line of its
# run.log, so it holds however many runs shared the machine. A command
# bench that runs no ngspice (the logic's simulation and flow) has no such
# line, and its wall time is read from its command.log's file stamps.

import argparse
import math
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CI_RUN  = ROOT / "build" / "signoff" / "thermometer"
CORNERS = ("tt", "slow", "fast")

RUN_LOG     = "run.log"
COMMAND_LOG = "command.log"
STAT_FORMAT = "%.3W %.3Y %n"

CPU_LINE     = re.compile(r"ngspice cpu time \(seconds\) = (\S+)")
ELAPSED_LINE = re.compile(r"Total elapsed time \(seconds\) = (\S+)")
STAMP_LINE   = re.compile(r"^(\S+) (\S+) (.+)$")
SAMPLE_RUN   = re.compile(r"^(.+)_sample_(\d+)$")


class BenchTimeError(Exception):
    pass


@dataclass
class RunTime:
    cpu_s:  float = 0.0
    runs:   int   = 0
    wall_s: float = None


# ----------------------------------------------------------------------------
# Lines of a run's log
# ----------------------------------------------------------------------------

def seconds_of(pattern, what, path, text):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchTimeError(f"{path} holds {len(found)} lines of {what}, not exactly one; "
                             f"the run did not end, or its deck prints no run time")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchTimeError(f"{path}: {what} is not a number: '{found[0]}'") from None
    if not math.isfinite(value) or value < 0:
        raise BenchTimeError(f"{path}: {what} is {found[0]}")
    return value


# CPU and elapsed seconds of one ngspice run
def run_cost(path, text):
    return (seconds_of(CPU_LINE, "CPU time", path, text),
            seconds_of(ELAPSED_LINE, "elapsed time", path, text))


# ----------------------------------------------------------------------------
# Runs of a folder
# ----------------------------------------------------------------------------

# (group, bench, run) of a path below a spec folder, and the path's parts
# below the run; group is '' for the run itself and the fault's folder for
# a fault's rerun
def run_of(path):
    parts = Path(path).parts
    if "spec" not in parts:
        return None, ()
    at = len(parts) - 1 - parts[::-1].index("spec")
    if len(parts) < at + 4:
        return None, ()
    return ("/".join(parts[:at]), parts[at + 1], parts[at + 2]), parts[at + 3:]


# a command's wall time from its log's birth to its last write
def command_wall(folder, path):
    done = subprocess.run(["stat", f"--format={STAT_FORMAT}", "--", str(path)], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchTimeError(f"stat failed: {done.stderr.strip()}")
    return stamp_span(path, done.stdout)


# one 'BIRTH MODIFIED PATH' line as GNU stat prints it, a birth of 0 or '-'
# where the filesystem keeps none
def stamp_span(path, line):
    match = STAMP_LINE.match(line.strip())
    if not match:
        raise BenchTimeError(f"stamps of {path} are not 'birth modified path': '{line.strip()}'")
    try:
        birth, modified = (float(word) if word != "-" else 0.0 for word in match.group(1, 2))
    except ValueError:
        raise BenchTimeError(f"stamps of {path} hold no times: '{line.strip()}'") from None
    if birth <= 0:
        raise BenchTimeError(f"{path} has no birth time; the filesystem keeps none, so its command can't be timed")
    if modified < birth:
        raise BenchTimeError(f"{path} ends {birth - modified:.3f} s before it starts")
    return modified - birth


def run_times(folder, wall_of=command_wall):
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise BenchTimeError(f"{folder}/spec is missing; give the output folder of signoff run or signoff sim")

    times = defaultdict(RunTime)
    for path in sorted(folder.rglob(RUN_LOG)):
        key, _ = run_of(path.relative_to(folder))
        if key is None:
            continue
        cpu_s, wall_s = run_cost(path.relative_to(folder), path.read_text(errors="replace"))
        times[key].cpu_s += cpu_s
        times[key].runs  += 1
        times[key].wall_s = max(times[key].wall_s or 0.0, wall_s)

    # commands that ran no ngspice
    for path in sorted(folder.rglob(COMMAND_LOG)):
        key, inside = run_of(path.relative_to(folder))
        if key is None or inside != (COMMAND_LOG,) or key in times:
            continue
        times[key].wall_s = wall_of(folder, path.relative_to(folder))

    if not times:
        raise BenchTimeError(f"{folder} holds no run of a bench")
    return dict(times)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def column_of(run):
    sample = SAMPLE_RUN.match(run)
    return f"{sample[1]} samples" if sample else run


def column_order(columns):
    plain   = [corner for corner in CORNERS if corner in columns]
    samples = [f"{corner} samples" for corner in CORNERS if f"{corner} samples" in columns]
    return plain + sorted(columns - set(plain) - set(samples)) + samples


def minutes(seconds):
    return f"{seconds / 60:.1f}"


# CPU minutes, bench by corner, and the wall time of the bench's longest
# run; a command that ran no ngspice shows its wall time, marked
def table(times):
    cells   = defaultdict(lambda: [0.0, 0, False])
    longest = defaultdict(float)
    columns = set()
    for (group, bench, run), time in times.items():
        column = column_of(run)
        columns.add(column)
        cell = cells[(group, bench), column]
        if time.runs:
            cell[0] += time.cpu_s
        else:
            cell[0] += time.wall_s
            cell[2]  = True
        cell[1] += 1
        if time.wall_s is not None:
            longest[group, bench] = max(longest[group, bench], time.wall_s)

    order = column_order(columns)
    rows  = sorted({row for row, _ in cells}, key=lambda row: (row[0] != "", row))
    lines = ["| Bench | " + " | ".join(order) + " | Total | Longest run, wall |",
             "|---" * (len(order) + 3) + "|"]
    whole = 0.0
    for group, bench in rows:
        words, total = [], 0.0
        for column in order:
            if ((group, bench), column) not in cells:
                words.append("")
                continue
            seconds, count, wall = cells[(group, bench), column]
            total += seconds
            text   = minutes(seconds) + (f" ({count} runs)" if column.endswith(" samples") else "")
            words.append(text + (" wall" if wall else ""))
        whole += total
        name = bench if not group else f"{bench}, {group}"
        lines.append(f"| {name} | " + " | ".join(words) + f" | {minutes(total)} | {minutes(longest[group, bench])} |")
    lines.append(f"\nCPU minutes in all: {minutes(whole)}, from each ngspice run's own CPU time, "
                 f"and wall time where a command runs no ngspice")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# runs of several folders, such as one signoff sim folder a bench
def merged_times(folders, wall_of=command_wall):
    merged = {}
    for folder in folders:
        for key, time in run_times(folder, wall_of).items():
            if key in merged:
                group, bench, run = key
                raise BenchTimeError(f"{group or '.'}/spec/{bench}/{run} stands in two of the folders")
            merged[key] = time
    return merged


def main():
    parser = argparse.ArgumentParser(description="Prints each bench's CPU minutes per corner from run folders.")
    parser.add_argument("runs", nargs="*", default=[str(CI_RUN)],
                        help="output folders of signoff run or signoff sim (default: build/signoff/thermometer)")
    arguments = parser.parse_args()

    try:
        print(table(merged_times(arguments.runs)))
    except (BenchTimeError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# plot_runs.py   run folders and figure style of the datasheet plots
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np
matplotlib.use("Agg")
import matplotlib.pyplot as plt                 # noqa: E402

ROOT     = Path(__file__).resolve().parents[1]
DOC      = ROOT / "doc"
CI_RUN   = ROOT / "build" / "signoff" / "thermometer"
CORNERS  = ("tt", "slow", "fast")

# ----------------------------------------------------------------------------
# Figure style
# ----------------------------------------------------------------------------

FIGURE_SIZE = (5.0, 3.4)
FIGURE_DPI  = 100
MAX_BYTES   = 80_000
COLOURS     = {"tt": "#1f77b4", "slow": "#2ca02c", "fast": "#d62728"}
MARKERS     = {"tt": "o", "slow": "v", "fast": "^"}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
EXTRACTED   = "ptat_core, extracted by Magic"


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files of wrdata
# ----------------------------------------------------------------------------

# wr_vecnames puts the names on the first line that is not a comment
def names_line(path):
    with path.open(errors="replace") as text:
        for number, line in enumerate(text, start=1):
            if not line.startswith("#"):
                return line.split(), number
    return [], 0


# the columns of one wrdata file, named as the bench writes them; the
# caller checks the time, whose rules differ from bench to bench
def read_wrdata(path, columns, min_rows, bench):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing; the {bench} bench writes it from its wrdata line")
    header, skipped = names_line(path)
    if tuple(header) != tuple(columns):
        raise PlotError(f"{path} has the header {' '.join(header) or 'nothing'}, "
                        f"not {' '.join(columns)}")
    try:
        data = np.loadtxt(path, skiprows=skipped, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is garbled: {error}") from None

    if data.shape[1] != len(columns) or data.shape[0] < min_rows:
        raise PlotError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"not {min_rows} rows or more of {len(columns)}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    return data


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def parse_run(program, description, ranges=None):
    parser = argparse.ArgumentParser(prog=program, description=description)
    parser.add_argument("run", nargs="?", default=str(CI_RUN),
                        help="output folder of signoff run or signoff sim "
                             "(default: the CI run, build/signoff/thermometer)")
    parser.add_argument("--pictures", default=str(DOC),
                        help="folder for the pictures (default: doc/)")
    if ranges:
        parser.add_argument("--range", action="append", choices=ranges,
                            help="draw this range only, once for each range wanted")
    arguments = parser.parse_args()
    if not Path(arguments.pictures).is_dir():
        raise PlotError(f"the folder {arguments.pictures} is missing")
    return arguments


def run_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing; run make test first, "
                        f"or give the folder of a signoff sim run of {bench}")
    return folder


def sample_folders(run, bench, corner="tt"):
    parent   = Path(run) / "spec" / bench
    numbered = []
    for folder in parent.glob(f"{corner}_sample_*"):
        number = folder.name.rpartition("_")[2]
        if folder.is_dir() and number.isdigit():
            numbered.append((int(number), folder))
    return [folder for _, folder in sorted(numbered)]


def path_name(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# A picture names its run by configuration and commit, never by the folder
# of the machine that made it. make test writes the commit beside the run
# folder, as build/signoff/NAME.commit; any other run needs that file too.
def run_name(run):
    run    = Path(run).resolve()
    stamp  = run.with_name(run.name + ".commit")
    if not stamp.is_file():
        raise PlotError(f"{stamp} is missing; make test writes it, or write the run's commit there")
    commit = stamp.read_text(errors="replace").strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
        raise PlotError(f"{stamp} holds {commit!r}, not a commit")
    configuration = run.name.split(".")[0]
    return f"signoff/{configuration}.toml at commit {commit}"


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

# "name = value" of echo and print, and the first value of a meas line
def printed_figures(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for name, text in FIGURE_LINE.findall(path.read_text(errors="replace")):
        try:
            figures[name] = float(text)
        except ValueError:
            continue
    return figures


def figure_of(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path} prints no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise PlotError(f"{path} prints {name} = {value}")
    return value


# whether the PTAT core of a run came from its layout
def core_source(folder):
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells} is missing, so the source of the PTAT core is unknown")
    with cells.open(errors="replace") as text:
        head = "".join(line for _, line in zip(range(5), text))
    return "PTAT core extracted" if EXTRACTED in head else "PTAT core schematic"


def one_source(folders):
    sources = {core_source(folder) for folder in folders}
    if len(sources) != 1:
        raise PlotError(f"the runs mix {' and '.join(sorted(sources))}")
    return sources.pop()


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def new_figure(rows=1, sharex=False, size=FIGURE_SIZE):
    return plt.subplots(rows, 1, figsize=size, dpi=FIGURE_DPI, sharex=sharex)


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.35", ha="left", va="bottom")


def save(figure, path, program):
    path = Path(path)
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} takes {size} bytes, over {MAX_BYTES}")
    print(f"{program}: wrote {path_name(path)} ({size / 1000:.1f} kB)")


# a missing or garbled input ends the script with its message and status 1
def run_main(program, main):
    try:
        main()
    except PlotError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0

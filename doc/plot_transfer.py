#!/usr/bin/env python3
# ============================================================================
# plot_transfer.py   datasheet plots of code against temperature
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))

from plot_runs import (COLOURS, CORNERS, MARKERS, PlotError,            # noqa: E402
                       footnote, new_figure, one_source, parse_run, run_folder,
                       run_main, run_name, save)
from sweep import RANGES, temperature_label                             # noqa: E402

PROGRAM = "plot_transfer"

CODE_LINE = re.compile(r"^code_(m?\d+c)\s*=\s*(.*?)\s*$", re.M)

PLOTS = {
    "fine": {"bench": "fine_span",  "full": 1024, "picture": "fine_transfer.png"},
    "fast": {"bench": "fast_sweep", "full": 256,  "picture": "fast_transfer.png"},
}

# ----------------------------------------------------------------------------
# Nominal transfer
# ----------------------------------------------------------------------------

VTEMP_HOT = 0.480                               # V at 125 C
RAMP_FULL = 0.620                               # V at full count


def nominal_code(temperature, full_count):
    return full_count * VTEMP_HOT * (temperature + 273.15) / 398.15 / RAMP_FULL


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

# one code at each temperature of the range's sweep, in that order
def read_codes(log, range_name):
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log} is missing; run make test first")
    temperatures = RANGES[range_name]["temperatures"]
    full         = PLOTS[range_name]["full"]

    found = {}
    for label, text in CODE_LINE.findall(log.read_text(errors="replace")):
        if not text.isdigit():
            raise PlotError(f"{log}: code_{label} = {text} is not a code")
        if label in found:
            raise PlotError(f"{log} prints code_{label} twice")
        found[label] = int(text)

    codes = []
    for temperature in temperatures:
        label = temperature_label(temperature)
        if label not in found:
            raise PlotError(f"{log} holds no code at {temperature} C; the sweep is incomplete")
        if found[label] >= full:
            raise PlotError(f"{log}: code_{label} = {found[label]} is beyond the range's {full} codes")
        codes.append(found[label])
    return np.array(temperatures, dtype=float), np.array(codes, dtype=float)


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def read_runs(run, range_name):
    bench   = PLOTS[range_name]["bench"]
    folders = {corner: run_folder(run, bench, corner) for corner in CORNERS}
    sweeps  = {corner: read_codes(folder / "command.log", range_name)
               for corner, folder in folders.items()}
    return sweeps, one_source(folders.values())


def plot(run, range_name, sweeps, source, output):
    bench = PLOTS[range_name]["bench"]
    full  = PLOTS[range_name]["full"]

    figure, axes = new_figure()
    line = np.linspace(-40, 125, 50)
    axes.plot(line, nominal_code(line, full), "k:", label="nominal transfer")
    for corner in CORNERS:
        temperatures, codes = sweeps[corner]
        axes.plot(temperatures, codes, color=COLOURS[corner], marker=MARKERS[corner],
                  markersize=4, label=corner)

    axes.set_xlabel("die temperature (C)")
    axes.set_ylabel("code")
    axes.set_title(f"{range_name.capitalize()} range, codes of the whole circuit", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    footnote(figure, f"{bench} bench, {run_name(run)}, {source}, other blocks schematic")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output, PROGRAM)


def main():
    arguments = parse_run(PROGRAM, "Draws the transfer curves of both ranges.",
                          ranges=sorted(PLOTS))
    ranges = arguments.range or list(PLOTS)

    # every input read before the first picture is written
    inputs = {range_name: read_runs(arguments.run, range_name) for range_name in ranges}
    for range_name, (sweeps, source) in inputs.items():
        plot(arguments.run, range_name, sweeps, source,
             Path(arguments.pictures) / PLOTS[range_name]["picture"])


if __name__ == "__main__":
    sys.exit(run_main(PROGRAM, main))

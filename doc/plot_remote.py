#!/usr/bin/env python3
# ============================================================================
# plot_remote.py   model's remote-channel error with the converter apart
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_error import band, read_table                                  # noqa: E402
from plot_runs import (CORNERS, PlotError, footnote, new_figure,           # noqa: E402
                       one_source, parse_run, run_folder, run_main, run_name, save)

PROGRAM = "plot_remote"
BENCH   = "model_error"
TABLE   = "remote_error.txt"
PICTURE = "remote_error.png"

CONVERTER_C = (-40.0, 27.0, 125.0)
COLUMNS     = ("temperature_c",) + tuple(f"bound_converter_{value:g}c" for value in CONVERTER_C)
LIMIT_C     = 2.5                               # remote_trimmed_error row

COLOURS     = {-40.0: "#1f77b4", 27.0: "#2ca02c", 125.0: "#d62728"}
STYLES      = {"tt": "-", "slow": "--", "fast": ":"}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read_remote(path):
    data = read_table(path, COLUMNS)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: the temperatures do not rise")
    if np.any(data[:, 1:] < 0):
        raise PlotError(f"{path}: a bound is negative")
    return {"temperature_c": data[:, 0],
            "bound_c":       {value: data[:, index + 1] for index, value in enumerate(CONVERTER_C)}}


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def plot(tables, source, run, output):
    figure, axes = new_figure()
    for corner in CORNERS:
        table = tables[corner]
        for converter_c in CONVERTER_C:
            centres, _, highs = band(table["temperature_c"], table["bound_c"][converter_c])
            axes.plot(centres, highs, STYLES[corner], color=COLOURS[converter_c], linewidth=1.0,
                      label=f"{corner}, converter at {converter_c:g} C")

    axes.axhline(LIMIT_C, color="0.3", linestyle=":", linewidth=0.8)
    axes.text(tables["tt"]["temperature_c"][0], LIMIT_C, " limit", fontsize=7, va="bottom", color="0.3")
    for trim in (0.0, 85.0):
        axes.axvline(trim, color="0.8", linewidth=0.6, zorder=0)

    axes.set_xlabel("remote core temperature (C)")
    axes.set_ylabel("|error| + 3 sigma after trim (C)")
    # room above the curves for the legend
    highest = max(float(np.max(bound)) for table in tables.values() for bound in table["bound_c"].values())
    axes.set_ylim(0, max(1.6 * LIMIT_C, 1.45 * highest))
    axes.set_title("Remote channel, trimmed with the die uniform, model", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=5.5, loc="upper center", ncol=3)
    footnote(figure, f"{BENCH} bench, {run_name(run)}, model on block runs with the {source}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output, PROGRAM)


def main():
    arguments = parse_run(PROGRAM, "Draws the model's remote-channel error with the converter apart.")
    folders = {corner: run_folder(arguments.run, BENCH, corner) for corner in CORNERS}
    tables  = {corner: read_remote(folder / TABLE) for corner, folder in folders.items()}
    plot(tables, one_source(list(folders.values())), arguments.run,
         Path(arguments.pictures) / PICTURE)


if __name__ == "__main__":
    sys.exit(run_main(PROGRAM, main))

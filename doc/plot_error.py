#!/usr/bin/env python3
# ============================================================================
# plot_error.py   model's fine error after trim against temperature
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_runs import (COLOURS, CORNERS, PlotError, footnote,           # noqa: E402
                       new_figure, one_source, parse_run, run_folder, run_main,
                       run_name, sample_folders, save)

PROGRAM = "plot_error"
BENCH   = "model_error"
TABLE   = "model_error.txt"
PICTURE = "trimmed_error.png"

COLUMNS      = ("temperature_c", "code", "systematic_c", "noise_sigma_c", "bound_c")
NOISE_SIGMAS = 3.0
LIMIT_C      = 2.5                               # trimmed_error row

# Four decimals leave up to 2.5e-4 C between the bound and the sum of its
# rounded parts, half a step each and three for the sigma.
BOUND_TOLERANCE_C = 3e-4

# The model's grid of 0.1 C resolves each code's sawtooth, about half a
# degree wide, which drawn as a line fills the picture; each curve is drawn
# as its band over windows of a degree instead.
WINDOW_C = 1.0

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------


# names in the last comment line above the data, where np.savetxt puts them
def column_names(path):
    names = []
    with path.open(errors="replace") as text:
        for line in text:
            if not line.startswith("#"):
                break
            names = line.lstrip("#").split()
    return names


# rows of a table that np.savetxt wrote, checked against its column names
def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    header = column_names(path)
    if tuple(header) != tuple(columns):
        raise PlotError(f"{path} has the header {' '.join(header) or 'nothing'}, "
                        f"not {' '.join(columns)}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is garbled: {error}") from None

    if data.shape[1] != len(columns) or data.shape[0] < 2:
        raise PlotError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"not two rows or more of {len(columns)}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    return data


def read_error(path):
    data  = read_table(path, COLUMNS)
    table = dict(zip(COLUMNS, data.T))

    if np.any(np.diff(table["temperature_c"]) <= 0):
        raise PlotError(f"{path}: the temperatures do not rise")
    if np.any(table["noise_sigma_c"] < 0):
        raise PlotError(f"{path}: a noise sigma is negative")
    bound = np.abs(table["systematic_c"]) + NOISE_SIGMAS * table["noise_sigma_c"]
    if np.any(np.abs(bound - table["bound_c"]) > BOUND_TOLERANCE_C):
        raise PlotError(f"{path}: bound_c is not |systematic_c| + {NOISE_SIGMAS:g} noise_sigma_c")
    return table


def read_runs(run):
    corners = {corner: run_folder(run, BENCH, corner) for corner in CORNERS}
    samples = sample_folders(run, BENCH)
    if not samples:
        raise PlotError(f"{run}/spec/{BENCH} holds no tt_sample_<n> runs; "
                        f"the mismatch samples of {BENCH} are needed")
    tables = {corner: read_error(folder / TABLE) for corner, folder in corners.items()}
    mismatch = [read_error(folder / TABLE) for folder in samples]
    source = one_source(list(corners.values()) + samples)
    return tables, mismatch, source


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

# centre, least and largest value of each window, counted from the first
# temperature
def band(temperatures, values, window_c=WINDOW_C):
    temperatures = np.asarray(temperatures, dtype=float)
    values       = np.asarray(values, dtype=float)
    if temperatures.ndim != 1 or temperatures.shape != values.shape or temperatures.size == 0:
        raise PlotError(f"{values.size} values for {temperatures.size} temperatures")
    if not window_c > 0:
        raise PlotError(f"a window of {window_c} C")

    # a hair of tolerance keeps a tenth that lands on a window's edge in the window it starts
    windows = np.floor((temperatures - temperatures[0]) / window_c + 1e-6).astype(int)
    centres, lows, highs = [], [], []
    for window in np.unique(windows):
        inside = windows == window
        centres.append(float(np.mean(temperatures[inside])))
        lows.append(float(np.min(values[inside])))
        highs.append(float(np.max(values[inside])))
    return np.array(centres), np.array(lows), np.array(highs)


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def plot(tables, mismatch, source, run, output):
    figure, axes = new_figure()

    every = [*tables.values(), *mismatch]
    temperatures = tables["tt"]["temperature_c"]
    for table in every:
        if not np.array_equal(table["temperature_c"], temperatures):
            raise PlotError("the runs do not share one temperature grid")

    for index, table in enumerate(mismatch):
        centres, lows, highs = band(temperatures, table["systematic_c"])
        axes.fill_between(centres, lows, highs, color="0.65", alpha=0.35, linewidth=0,
                          label=f"tt, {len(mismatch)} mismatch samples" if index == 0 else None)
    for corner in CORNERS:
        centres, lows, highs = band(temperatures, tables[corner]["systematic_c"])
        axes.fill_between(centres, lows, highs, color=COLOURS[corner], alpha=0.55, linewidth=0,
                          label=corner)

    # bound: the largest of all runs at each temperature
    bound = np.max([table["bound_c"] for table in every], axis=0)
    centres, _, highs = band(temperatures, bound)
    axes.plot(centres, highs, "k--", linewidth=0.8, label="bound, |systematic| + 3 sigma")
    axes.plot(centres, -highs, "k--", linewidth=0.8)

    axes.axhline(LIMIT_C, color="0.3", linestyle=":", linewidth=0.8)
    axes.axhline(-LIMIT_C, color="0.3", linestyle=":", linewidth=0.8)
    axes.text(temperatures[0], LIMIT_C, " limit", fontsize=7, va="bottom", color="0.3")
    for trim in (0.0, 85.0):
        axes.axvline(trim, color="0.8", linewidth=0.6, zorder=0)

    axes.set_xlabel("die temperature (C)")
    axes.set_ylabel("error after trim (C)")
    axes.set_ylim(-1.15 * LIMIT_C, 1.15 * LIMIT_C)
    axes.set_title("Fine range, error after the 0 and 85 C trim, model", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="lower center", ncol=2)
    footnote(figure, f"{BENCH} bench, {run_name(run)}, model on block runs with the {source}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output, PROGRAM)


def main():
    arguments = parse_run(PROGRAM, "Draws the model's fine error after trim.")
    tables, mismatch, source = read_runs(arguments.run)
    plot(tables, mismatch, source, arguments.run, Path(arguments.pictures) / PICTURE)


if __name__ == "__main__":
    sys.exit(run_main(PROGRAM, main))

#!/usr/bin/env python3
# ============================================================================
# plot_startup.py   core start-up from a 10 us supply ramp
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_runs import (COLOURS, CORNERS, PlotError, figure_of,          # noqa: E402
                       footnote, new_figure, one_source, parse_run, printed_figures,
                       read_wrdata, run_folder, run_main, run_name, save)

PROGRAM   = "plot_startup"
BENCH     = "startup"
WAVEFORMS = "startup_waveforms.txt"
PICTURE   = "startup.png"

COLUMNS   = ("time", "v(vdd_ramp)", "v(vtemp_ramp)", "iramp")
MIN_ROWS  = 10

# VTEMP band of the bench, 0.11 mV for 0.1 C
VTEMP_GAIN_V_PER_C = 1.1e-3
BAND_C             = 0.1
FLOOR_C            = 1e-3

# the core settles within the first 20 us, VTEMP over the whole run
UPPER_SPAN_US      = 20

# power-up time of the datasheet, from VDD at 1.08 V
POWER_UP_US        = 80

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------


def read_waveforms(path):
    data = read_wrdata(path, COLUMNS, MIN_ROWS, BENCH)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: the time does not rise")
    return dict(zip(("time_s", "supply_v", "vtemp_v", "core_drop_v"), data.T))


# waveforms and the bench's own final values of one run
def read_startup(folder):
    folder  = Path(folder)
    log     = folder / "run.log"
    waves   = read_waveforms(folder / WAVEFORMS)
    printed = printed_figures(log)
    waves["core_final_v"]    = figure_of(printed, "final_ramp", log)
    waves["vtemp_final_v"]   = figure_of(printed, "vt_final", log)
    waves["vtemp_settle_us"] = figure_of(printed, "vtemp_settle_us", log)
    waves["start_s"]         = figure_of(printed, "t0", log)
    if waves["core_final_v"] <= 0 or waves["vtemp_final_v"] <= 0:
        raise PlotError(f"{log}: the final core drop or VTEMP is not positive")
    return waves


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def plot(runs, source, run, output):
    figure, (upper, lower) = new_figure(rows=2)

    for corner in CORNERS:
        waves  = runs[corner]
        time   = waves["time_s"] * 1e6
        colour = COLOURS[corner]
        supply = waves["supply_v"] / waves["supply_v"][-1] * 100
        core   = waves["core_drop_v"] / waves["core_final_v"] * 100
        upper.plot(time, supply, color=colour, linestyle="--", linewidth=0.8)
        upper.plot(time, core, color=colour, linewidth=1.2, label=corner)

        # a floor keeps the exact final value on the log axis
        distance = np.abs(waves["vtemp_v"] - waves["vtemp_final_v"]) / VTEMP_GAIN_V_PER_C
        lower.semilogy(time, np.maximum(distance, FLOOR_C), color=colour, linewidth=1.0,
                       label=f"{corner}, within {BAND_C:g} C "
                             f"{waves['vtemp_settle_us']:.0f} us after 1.08 V")
        lower.axvline(waves["start_s"] * 1e6 + POWER_UP_US, color=colour, linestyle=":",
                      linewidth=0.8)

    upper.set_xlim(0, UPPER_SPAN_US)
    upper.set_ylabel("% of final", fontsize=8)
    upper.set_xlabel("time (us)", fontsize=8, labelpad=1)
    upper.text(0.99, 0.06, "dashed: supply, solid: core current", transform=upper.transAxes,
               fontsize=7, ha="right", color="0.3")
    upper.set_title("Start-up from a 10 us supply ramp", fontsize=10)
    upper.legend(fontsize=7, loc="upper left")

    lower.axhline(BAND_C, color="0.3", linestyle=":", linewidth=0.8)
    lower.text(runs["tt"]["start_s"] * 1e6 + POWER_UP_US, 2 * FLOOR_C, f" {POWER_UP_US} us wait",
               fontsize=6.5, color="0.3")
    lower.set_xlim(0, runs["tt"]["time_s"][-1] * 1e6)
    lower.set_ylim(FLOOR_C, 1e3)
    lower.set_ylabel("VTEMP to final (C)", fontsize=8)
    lower.set_xlabel("time (us)", fontsize=8, labelpad=1)
    lower.legend(fontsize=6, loc="upper right")

    for axes in (upper, lower):
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=7)
    footnote(figure, f"{BENCH} bench, {run_name(run)}, {source}")
    figure.tight_layout(rect=(0, 0.03, 1, 1), h_pad=0.2)
    save(figure, output, PROGRAM)


def main():
    arguments = parse_run(PROGRAM, "Draws the core's start-up at the three corners.")
    folders = {corner: run_folder(arguments.run, BENCH, corner) for corner in CORNERS}
    runs = {corner: read_startup(folder) for corner, folder in folders.items()}
    plot(runs, one_source(folders.values()), arguments.run, Path(arguments.pictures) / PICTURE)


if __name__ == "__main__":
    sys.exit(run_main(PROGRAM, main))

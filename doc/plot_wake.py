#!/usr/bin/env python3
# ============================================================================
# plot_wake.py   first wake after 1 ms asleep, three corners
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_runs import (CI_RUN, COLOURS, CORNERS, DOC, MARKERS, PlotError,  # noqa: E402
                       figure_of, footnote, new_figure, one_source, printed_figures,
                       read_wrdata, run_folder, run_main, run_name, save)

PROGRAM   = "plot_wake"
BENCH     = "wake"
WAVEFORMS = "wake_waveforms.txt"
PICTURE   = "wake.png"

COLUMNS   = ("time", "v(pd_a)", "core_drop", "v(vtemp)", "v(xanalog.vbp)", "v(ramp_rst_a)")
NAMES     = ("time_s", "pd_v", "core_drop_v", "vtemp_v", "vbp_v", "ramp_rst_v")
MIN_ROWS  = 10

# span drawn before PD's fall
BEFORE_US = 5

# one fine code of the nominal transfer, 0.620 V over 1024 counts
FINE_CODE_MV    = 620 / 1024
VTEMP_LINEAR_MV = 2
VTEMP_TICKS_MV  = (-100, -10, -1, 0, 1)

# The bench's pd_fall_1 and release_1 come from the same vectors as the
# edges found here, so they differ by the interpolation only; more means
# that the log and the waveforms are of different runs.
EDGE_TOLERANCE_S = 50e-9

FIGURE_SIZE = (5.0, 5.2)

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------


def read_waveforms(path):
    data = read_wrdata(path, COLUMNS, MIN_ROWS, BENCH)
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{path}: the time falls")
    return dict(zip(NAMES, data.T))


# wrdata's eleven digits resolve 10 ps at 101 ms, and some steps at the
# second wake are shorter (wake bench, tt), so equal printed times there are
# accepted; the part that this reader uses must rise strictly.
def check_rising(time, end, path):
    used = time[time <= end]
    if np.any(np.diff(used) <= 0):
        raise PlotError(f"{path}: the time does not rise before {end * 1e6:.2f} us")


# ----------------------------------------------------------------------------
# Edges and means
# ----------------------------------------------------------------------------

# times where a wave crosses a level, interpolated between samples
def crossings(time, wave, level, rising):
    above = wave > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# falling and rising edges at half of a logic signal's high level
def logic_edges(time, wave, name, path):
    level = 0.5 * wave.max()
    if level <= 0:
        raise PlotError(f"{path}: {name} never rises")
    return (crossings(time, wave, level, rising=False),
            crossings(time, wave, level, rising=True))


def first_after(times, start, what, path):
    later = times[times > start]
    if later.size == 0:
        raise PlotError(f"{path}: no {what} after {start * 1e6:.2f} us")
    return later[0]


# time-weighted mean, since the simulator's steps are unequal
def time_mean(time, wave, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, wave)
    return np.trapezoid(values, points) / (end - start)


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

# printed edge against the same edge found in the waveforms
def check_edge(seen, printed, name, path, log):
    if abs(seen - printed) > EDGE_TOLERANCE_S:
        raise PlotError(f"{path}: the waveforms give {name} = {seen * 1e6:.3f} us, "
                        f"but {log} prints {printed * 1e6:.3f} us")


# waveforms of the first wake, referred to their steady values
def read_wake(folder):
    folder  = Path(folder)
    log     = folder / "run.log"
    path    = folder / WAVEFORMS
    waves   = read_waveforms(path)
    printed = printed_figures(log)
    pd_fall = figure_of(printed, "pd_fall_1", log)
    release = figure_of(printed, "release_1", log)
    time    = waves["time_s"]
    start   = pd_fall - BEFORE_US * 1e-6
    if time[0] > start:
        raise PlotError(f"{path} starts after {start * 1e6:.2f} us, "
                        f"{BEFORE_US} us before PD falls")

    pd_falls, _ = logic_edges(time, waves["pd_v"], "PD", path)
    falls, rises = logic_edges(time, waves["ramp_rst_v"], "RAMP_RST", path)
    check_edge(first_after(pd_falls, start, "PD fall", path), pd_fall, "pd_fall_1", path, log)
    check_edge(first_after(falls, pd_fall, "ramp release", path), release, "release_1", path, log)

    # VALID rises on the clock edge that raises RAMP_RST
    valid        = first_after(rises, release, "first VALID", path)
    steady_start = first_after(falls, valid, "second ramp release", path)
    steady_end   = first_after(rises, steady_start, "second VALID", path)
    check_rising(time, steady_end, path)

    # Each panel's reference is its mean over the second conversion, whose
    # code is the bench's code_steady. VBP is not referred to its value as
    # the first sleep starts, 2 us into the run: the operating point has
    # RAMP_RST low, and RAMP_RST's first rise leaves VBP 16 mV low there
    # (wake bench, tt).
    core_final   = time_mean(time, waves["core_drop_v"], steady_start, steady_end)
    vtemp_steady = time_mean(time, waves["vtemp_v"], steady_start, steady_end)
    vbp_steady   = time_mean(time, waves["vbp_v"], steady_start, steady_end)
    if core_final <= 0:
        raise PlotError(f"{path}: the core's drop over the second conversion is not positive")

    # one row past each end, so that the lines reach the axes' edges
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last  = np.searchsorted(time, valid, side="left") + 1
    shown = slice(first, last)
    return {
        "time_us":        (time[shown] - pd_fall) * 1e6,
        "core_percent":   waves["core_drop_v"][shown] / core_final * 100,
        "vtemp_mv":       (waves["vtemp_v"][shown] - vtemp_steady) * 1e3,
        "vbp_mv":         (waves["vbp_v"][shown] - vbp_steady) * 1e3,
        "release_us":     (release - pd_fall) * 1e6,
        "valid_us":       (valid - pd_fall) * 1e6,
        "core_final_v":   core_final,
        "vtemp_steady_v": vtemp_steady,
        "vbp_steady_v":   vbp_steady,
    }


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

# "CORNER=FOLDER" options, each a run that stands in for RUN at its corner
def corner_runs(run, options):
    runs = {corner: run for corner in CORNERS}
    given = set()
    for option in options or ():
        corner, equals, folder = option.partition("=")
        if not equals or not folder:
            raise PlotError(f"--corner-run {option} is not CORNER=FOLDER")
        if corner not in CORNERS:
            raise PlotError(f"--corner-run {option}: {corner} is not one of {', '.join(CORNERS)}")
        if corner in given:
            raise PlotError(f"--corner-run gives {corner} twice")
        given.add(corner)
        runs[corner] = folder
    return runs


def runs_text(runs):
    names = {corner: run_name(runs[corner]) for corner in CORNERS}
    if len(set(names.values())) == 1:
        return names[CORNERS[0]]
    return ", ".join(f"{corner} {names[corner]}" for corner in CORNERS)


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def plot(wakes, source, runs, output):
    figure, (core, vtemp, vbp) = new_figure(rows=3, sharex=True, size=FIGURE_SIZE)

    for corner in CORNERS:
        wake   = wakes[corner]
        time   = wake["time_us"]
        colour = COLOURS[corner]
        core.plot(time, wake["core_percent"], color=colour, linewidth=1.0,
                  label=f"{corner}, released at {wake['release_us']:.1f} us, "
                        f"VALID at {wake['valid_us']:.1f} us")
        vtemp.plot(time, wake["vtemp_mv"], color=colour, linewidth=1.0)
        vbp.plot(time, wake["vbp_mv"], color=colour, linewidth=1.0)

        # the release, also as a marker on V_TEMP
        for axes in (core, vtemp, vbp):
            axes.axvline(wake["release_us"], color=colour, linestyle=":", linewidth=0.9)
        vtemp.plot(wake["release_us"], np.interp(wake["release_us"], time, wake["vtemp_mv"]),
                   marker=MARKERS[corner], color=colour, markersize=4, linestyle="none")

    # linear within a few codes, so that the band shows beside the rise from 0 V
    vtemp.set_yscale("symlog", linthresh=VTEMP_LINEAR_MV, linscale=1.5)
    vtemp.set_yticks(VTEMP_TICKS_MV, [f"{tick:g}" for tick in VTEMP_TICKS_MV])
    vtemp.minorticks_off()
    vtemp.axhspan(-FINE_CODE_MV, FINE_CODE_MV, color="0.85", zorder=0)
    vtemp.text(0.99, 0.62, "grey: one fine code either side", transform=vtemp.transAxes,
               fontsize=6.5, ha="right", color="0.3")

    core.set_title("First wake after 1 ms asleep", fontsize=10)
    core.set_ylabel("core current\n(% of final)", fontsize=8)
    vtemp.set_ylabel("V_TEMP to steady\n(mV)", fontsize=8)
    vbp.set_ylabel("VBP to steady\n(mV)", fontsize=8)
    vbp.set_xlabel("time from PD falling (us); dotted: ramp released", fontsize=8, labelpad=1)
    vbp.set_xlim(-BEFORE_US, max(wake["valid_us"] for wake in wakes.values()))
    core.legend(fontsize=6, loc="upper right")

    for axes in (core, vtemp, vbp):
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=7)
    footnote(figure, f"{BENCH} bench, {runs_text(runs)}, {source}")
    figure.tight_layout(rect=(0, 0.03, 1, 1), h_pad=0.3)
    save(figure, output, PROGRAM)


def parse_arguments():
    parser = argparse.ArgumentParser(prog=PROGRAM,
                                     description="Draws the first wake at the three corners.")
    parser.add_argument("run", nargs="?", default=str(CI_RUN),
                        help="output folder of signoff run or signoff sim "
                             "(default: the CI run, build/signoff/thermometer)")
    parser.add_argument("--corner-run", action="append", metavar="CORNER=FOLDER",
                        help="take this corner from another output folder, "
                             "once for each corner run apart")
    parser.add_argument("--pictures", default=str(DOC),
                        help="folder for the picture (default: doc/)")
    arguments = parser.parse_args()
    if not Path(arguments.pictures).is_dir():
        raise PlotError(f"the folder {arguments.pictures} is missing")
    return arguments


def main():
    arguments = parse_arguments()
    runs    = corner_runs(arguments.run, arguments.corner_run)
    folders = {corner: run_folder(runs[corner], BENCH, corner) for corner in CORNERS}
    wakes   = {corner: read_wake(folder) for corner, folder in folders.items()}
    plot(wakes, one_source(folders.values()), runs, Path(arguments.pictures) / PICTURE)


if __name__ == "__main__":
    sys.exit(run_main(PROGRAM, main))

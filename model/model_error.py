#!/usr/bin/env python3
# ============================================================================
# model_error.py   trimmed fine-range error from the block runs
# ============================================================================
# The noise part of the error is an estimate: ngspice has no periodic noise
# analysis, so it comes from .noise of the three blocks at the corner's own
# temperature and is applied at every temperature of the sweep.

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from block_runs import (ModelError, RunError, run_core, run_crossings,   # noqa: E402
                        run_noise, signoff_inputs)
from thermometer_model import (GRID_C, NOISE_SIGMAS, Thermometer,     # noqa: E402
                               remote_error, worst)

# converter temperatures of the datasheet's remote-channel curve
PLOT_CONVERTER_C = (-40.0, 27.0, 125.0)


def write_table(path, error):
    columns = np.column_stack([error["temperature_c"], error["code"], error["systematic_c"],
                               error["noise_sigma_c"], error["bound_c"]])
    np.savetxt(path, columns, fmt=["%.1f", "%d", "%.4f", "%.4f", "%.4f"],
               header="temperature_c code systematic_c noise_sigma_c bound_c")


def write_remote_table(path, plotted):
    columns = np.column_stack([GRID_C] + [row for row in plotted["bound_c"]])
    names   = " ".join(f"bound_converter_{value:g}c" for value in plotted["converter_c"])
    np.savetxt(path, columns, fmt="%.4f", header=f"temperature_c {names}")


def main():
    try:
        header, netlist, work = signoff_inputs()
        core               = run_core(work, header, netlist)
        crossings          = run_crossings(work, header, netlist, core)
        white_c, flicker_c = run_noise(work, header, netlist)

        thermometer = Thermometer(core, crossings, white_c, flicker_c)
        error       = thermometer.error()
        remote      = remote_error(thermometer)
        plotted     = remote_error(thermometer, PLOT_CONVERTER_C)
    except (RunError, ModelError, OSError) as error:
        print(f"model_error: {error}", file=sys.stderr)
        return 1

    write_table(work / "model_error.txt", error)
    write_remote_table(work / "remote_error.txt", plotted)
    sensitivity = min(thermometer.sensitivity(GRID_C[1:-1]))
    figures = {
        "trimmed_error_c":          worst(error["bound_c"]),
        "systematic_error_c":       worst(error["systematic_c"]),
        "noise_3sigma_c":           NOISE_SIGMAS * float(np.max(error["noise_sigma_c"])),
        "flagged_codes":            error["flags"],
        "code_min":                 int(error["code"].min()),
        "code_max":                 int(error["code"].max()),
        "sensitivity_min":          sensitivity,
        "trim_code_0c":             error["trim_codes"][0],
        "trim_code_85c":            error["trim_codes"][1],
        "code_27c":                 int(thermometer.codes(27.0, "fine")[0]),
        "slope_factor_m40c":        float(core.slope_factor[0]),
        "slope_factor_125c":        float(core.slope_factor[-1]),
        "remote_trimmed_error_c":   remote["worst_c"],
        "remote_worst_converter_c": remote["worst_at"][0],
        "remote_worst_core_c":      remote["worst_at"][1],
        "white_noise_c":            white_c,
        "flicker_noise_c":          flicker_c,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

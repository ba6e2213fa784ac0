# ============================================================================
# block_runs.py   block simulations that give the model its parameters
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise as noise_bench                                            # noqa: E402
from spice_run import RunError, environment_value, printed_value, run_ngspice  # noqa: E402
from sweep import inline_project_files, with_temperature              # noqa: E402

from thermometer_model import (Core, Crossing, ModelError,            # noqa: E402
                               FLICKER_HIGH_HZ)

CORE_DECK  = ROOT / "model" / "core_sweep.sp"
RAMP_DECK  = ROOT / "model" / "ramp_compare.sp"

# Seven temperatures, closer at the hot end where leakage bends the slope
RAMP_TEMPERATURES_C = (-40, -10, 20, 50, 85, 105, 125)

# ----------------------------------------------------------------------------
# Sequence of ramp_compare.sp
# ----------------------------------------------------------------------------

# source edges of RST, mid-edge, and the fit windows after each release
RELEASE_S = {"fine": 1.6505e-6, "fast": 105.6505e-6}
FIT_FROM_S = {"fine": 1.0e-6, "fast": 0.25e-6}

# The fit stops short of the crossing, where the pair starts to steer and
# kicks the ramp.
FIT_MARGIN_S = {"fine": 0.5e-6, "fast": 0.1e-6}
FIT_POINTS   = 50

GRID_STEP_S  = 10e-9


class BlockError(RunError):
    pass


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

def build_deck(title, header, netlist, template, temperature_c=None, parameters=None):
    if temperature_c is not None:
        header = with_temperature(header, temperature_c)
    body  = template.split("\n", 1)[1]
    for name in parameters or {}:
        if re.search(rf"^\s*\.param\s+{name}\s*=", body, re.I | re.M):
            raise BlockError(f"the deck sets {name} itself")
    lines = [title, header.rstrip("\n"), f'.include "{netlist}"']
    for name, value in (parameters or {}).items():
        lines.append(f".param {name} = {value:.9g}")
    lines.append(inline_project_files(body, ROOT))
    return "\n".join(lines) + "\n"


def printed(name, output):
    return printed_value(name, output, BlockError)


def read_table(path, columns, least_rows):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path.name} is garbled: {error}") from None
    if data.shape[1] != columns or data.shape[0] < least_rows:
        raise BlockError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"not {least_rows} or more of {columns}")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path.name} holds a value that is not finite")
    return data


# ----------------------------------------------------------------------------
# Core, DC sweep
# ----------------------------------------------------------------------------

# wrdata pairs each vector with the sweep: T, VTEMP, T, rppd unit, T, rhigh
def parse_core_sweep(path):
    data = read_table(path, 6, 5)
    temperatures = data[:, 0]
    if not (np.allclose(data[:, 2], temperatures) and np.allclose(data[:, 4], temperatures)):
        raise BlockError(f"{Path(path).name} does not share one temperature column")
    return Core(temperatures, data[:, 1], data[:, 3], data[:, 5])


def run_core(work, header, netlist):
    folder = Path(work) / "core_sweep"
    deck   = build_deck("core_sweep: model block run", header, netlist, CORE_DECK.read_text())
    run_ngspice(folder, deck)
    return parse_core_sweep(folder / "core_sweep.txt")


# ----------------------------------------------------------------------------
# Ramp and comparator, transient at one temperature
# ----------------------------------------------------------------------------

# line through the ramp from the window's start to short of the crossing
def fit_ramp(time_s, ramp_v, release_s, crossing_s, fit_from_s, margin_s):
    begin, end = release_s + fit_from_s, crossing_s - margin_s
    keep = (time_s >= begin) & (time_s <= end)
    if np.count_nonzero(keep) < FIT_POINTS:
        raise BlockError(f"{np.count_nonzero(keep)} ramp points from {begin * 1e6:.3f} to "
                         f"{end * 1e6:.3f} us, fewer than {FIT_POINTS}")
    slope, intercept = np.polyfit(time_s[keep] - release_s, ramp_v[keep], 1)
    if not slope > 0:
        raise BlockError(f"the ramp falls from {begin * 1e6:.3f} us")
    return float(intercept), float(slope)


def crossing_parameters(time_s, ramp_v, output_s, threshold_v, range_name):
    release = RELEASE_S[range_name]
    if not output_s > release:
        raise BlockError(f"the {range_name} comparator output rose at {output_s} s, before the release")

    # where the fitted line meets the threshold; the rest is comparator delay
    start_v, slope = fit_ramp(time_s, ramp_v, release, output_s, FIT_FROM_S[range_name],
                              FIT_MARGIN_S[range_name])
    line_crossing = (threshold_v - start_v) / slope
    return start_v, slope, (output_s - release) - line_crossing


def parse_ramp_compare(folder, output, threshold_v):
    data = read_table(Path(folder) / "ramp_compare.txt", 2, 1000)
    time_s, ramp_v = data[:, 0], data[:, 1]
    if np.any(np.abs(np.diff(time_s) - GRID_STEP_S) > GRID_STEP_S * 1e-3):
        raise BlockError("ramp_compare.txt is not on the 10 ns grid")
    return {range_name: crossing_parameters(time_s, ramp_v, printed(f"output_{range_name}_s", output),
                                            threshold_v, range_name)
            for range_name in ("fine", "fast")}


def run_ramp(work, header, netlist, temperature_c, threshold_v):
    label  = f"m{-temperature_c}c" if temperature_c < 0 else f"{temperature_c}c"
    folder = Path(work) / f"ramp_compare_{label}"
    deck   = build_deck(f"ramp_compare: model block run at {temperature_c} C", header, netlist,
                        RAMP_DECK.read_text(), temperature_c, {"threshold": threshold_v})
    output = run_ngspice(folder, deck)
    return parse_ramp_compare(folder, output, threshold_v)


def run_crossings(work, header, netlist, core):
    results = {temperature: run_ramp(work, header, netlist, temperature, float(core.vtemp(temperature)))
               for temperature in RAMP_TEMPERATURES_C}
    crossings = {}
    for range_name in ("fine", "fast"):
        start, slope, delay = zip(*(results[temperature][range_name] for temperature in RAMP_TEMPERATURES_C))
        crossings[range_name] = Crossing(RAMP_TEMPERATURES_C, start, slope, delay)
    return crossings


# ----------------------------------------------------------------------------
# Noise, .noise of the three blocks at the corner
# ----------------------------------------------------------------------------

# white and flicker parts of one reading in C, flicker from 1 Hz to the
# top of the reading's band
def run_noise(work, header, netlist):
    if noise_bench.FLICKER_TOP_HZ != FLICKER_HIGH_HZ:
        raise BlockError("the noise bench and the model integrate flicker to different tops")
    folder = Path(work) / "noise"
    deck   = noise_bench.build_deck(header, netlist, noise_bench.TEMPLATE.read_text())
    output = run_ngspice(folder, deck)
    result = noise_bench.measure(folder, output)
    total, flicker = result["reading_noise_c"], result["flicker_noise_c"]
    return math.sqrt(max(total ** 2 - flicker ** 2, 0.0)), flicker


# ----------------------------------------------------------------------------
# Environment of a command bench
# ----------------------------------------------------------------------------

def signoff_inputs():
    header  = Path(environment_value("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment_value("SIGNOFF_NETLIST")).resolve()
    work    = Path(environment_value("SIGNOFF_DIR")).resolve()
    return header, netlist, work


__all__ = ["BlockError", "ModelError", "RunError", "run_core", "run_crossings", "run_noise",
           "signoff_inputs", "parse_core_sweep", "parse_ramp_compare", "crossing_parameters"]

#!/usr/bin/env python3
# ============================================================================
# noise.py   reading noise of one conversion, in degrees
# ============================================================================
# ngspice has no periodic noise analysis and its devices are silent in
# transient runs, so the reading's noise is estimated from .noise of each
# block at the corner's operating point.

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_run                                                # noqa: E402
from spice_run import RunError, environment_value, run_ngspice  # noqa: E402

ROOT     = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "noise.sp"
TOP      = ROOT / "spice" / "thermometer_analog.spice"

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

LOW_HZ        = 1.0
FLICKER_TOP_HZ = 1e4
HIGH_HZ       = 1e8

# the fit of white plus flicker stays below every pole of the three blocks
FIT_TOP_HZ    = 100.0

# nominal transfer: the fine ramp reaches 0.620 V after 1024 clocks of 100 ns
RAMP_FULL_V    = 0.620
FINE_FULL_S    = 102.4e-6

TEMP_LINE = re.compile(r"^[ \t]*\.temp\b.*$", re.I | re.M)


class NoiseError(RunError):
    pass


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def read_spectrum(path, columns=1):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"the spectrum {path.name} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"the spectrum {path.name} is garbled: {error}") from None
    if data.shape[0] < 20 or data.shape[1] != 2 * columns:
        raise NoiseError(f"the spectrum {path.name} holds {data.shape} values, "
                         f"not 20 rows or more of {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"the spectrum {path.name} holds a value that is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] > LOW_HZ * 1.001 or frequency[-1] < HIGH_HZ * 0.999:
        raise NoiseError(f"the spectrum {path.name} does not rise from {LOW_HZ} to {HIGH_HZ} Hz")
    return frequency, [data[:, 2 * k + 1] for k in range(columns)]


def integrate(frequency, density, low, high):
    # trapezoids over ln f, where the spectra are smooth
    keep = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if np.count_nonzero(keep) < 2:
        raise NoiseError(f"fewer than two points from {low} to {high} Hz")
    return float(np.trapezoid(density[keep] * frequency[keep], np.log(frequency[keep])))


# white W and flicker K of S = W + K/f, least squares relative to S
def fit_white_flicker(frequency, density):
    keep = frequency <= FIT_TOP_HZ * 1.001
    if np.count_nonzero(keep) < 5:
        raise NoiseError(f"fewer than five points below {FIT_TOP_HZ} Hz for the flicker fit")
    if np.any(density[keep] <= 0):
        raise NoiseError("the spectrum is not positive below the fit's top")
    f, s = frequency[keep], density[keep]
    basis = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def sinc_squared(frequency, window_s):
    return np.sinc(frequency * window_s) ** 2


# total and flicker share of one block, in V^2 at VTEMP
def split(frequency, density, weight=None):
    weight = np.ones_like(frequency) if weight is None else weight
    total = integrate(frequency, density * weight, LOW_HZ, HIGH_HZ)
    _, flicker_k = fit_white_flicker(frequency, density)
    flicker = integrate(frequency, flicker_k / frequency * weight, LOW_HZ, FLICKER_TOP_HZ)
    return total, min(flicker, total)


def crossing_time(vtemp_v):
    return FINE_FULL_S * vtemp_v / RAMP_FULL_V


# ----------------------------------------------------------------------------
# Blocks referred to VTEMP
# ----------------------------------------------------------------------------

def vtemp_share(frequency, voltage_density):
    return split(frequency, voltage_density ** 2)


# relative current noise, averaged over the ramp up to the crossing
def ramp_share(frequency, current_density, ramp_current_a, vtemp_v):
    if ramp_current_a <= 0 or vtemp_v <= 0:
        raise NoiseError(f"ramp current {ramp_current_a} A or VTEMP {vtemp_v} V is not positive")
    relative = (current_density / ramp_current_a) ** 2
    window = crossing_time(vtemp_v)
    return split(frequency, relative * vtemp_v ** 2, sinc_squared(frequency, window))


# output noise over the low-frequency gain, the comparator's own bandwidth kept
def comparator_share(frequency, output_density, input_density):
    if np.any(input_density <= 0):
        raise NoiseError("the comparator's input-referred spectrum is not positive")
    gain = float(output_density[0] / input_density[0])
    if not gain > 1:
        raise NoiseError(f"the comparator's gain at {frequency[0]:g} Hz is {gain:g}, not above 1")
    return split(frequency, (output_density / gain) ** 2), gain


def degrees(power_v2, gain_v_per_c):
    return math.sqrt(power_v2) / gain_v_per_c


def figures(shares, gain_v_per_c):
    if not gain_v_per_c > 0:
        raise NoiseError(f"the VTEMP gain {gain_v_per_c} V/C is not positive")
    result = {}
    for name, (total, flicker) in shares.items():
        result[f"{name}_white_c"]   = degrees(total - flicker, gain_v_per_c)
        result[f"{name}_flicker_c"] = degrees(flicker, gain_v_per_c)
    result["reading_noise_c"] = degrees(sum(total for total, _ in shares.values()), gain_v_per_c)
    result["flicker_noise_c"] = degrees(sum(flicker for _, flicker in shares.values()), gain_v_per_c)
    return result


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def printed_value(name, output):
    return spice_run.printed_value(name, output, NoiseError)


def build_deck(header, netlist, template):
    if len(TEMP_LINE.findall(header)) != 1:
        raise NoiseError("the header holds no single .temp line")
    title, _, body = template.partition("\n")
    return "\n".join([title, header.rstrip("\n"), f'.include "{netlist}"',
                      f'.include "{TOP}"', body]) + "\n"


def measure(folder, output):
    gain = printed_value("gain_v_per_c", output)
    vtemp = printed_value("vtemp_v", output)
    ramp_current = printed_value("ramp_current_a", output)

    frequency, (vtemp_density,) = read_spectrum(folder / "vtemp_noise.txt")
    ramp_frequency, (ramp_density,) = read_spectrum(folder / "ramp_noise.txt")
    compare_frequency, (output_density, input_density) = read_spectrum(folder / "comparator_noise.txt", 2)

    comparator, comparator_gain = comparator_share(compare_frequency, output_density, input_density)
    shares = {
        "vtemp":      vtemp_share(frequency, vtemp_density),
        "ramp":       ramp_share(ramp_frequency, ramp_density, abs(ramp_current), vtemp),
        "comparator": comparator,
    }
    result = figures(shares, gain)
    result["gain_mv_per_c"]       = gain * 1e3
    result["comparator_gain_db"]  = 20 * math.log10(comparator_gain)
    return result


def main():
    try:
        header  = Path(environment_value("SIGNOFF_HEADER")).read_text()
        netlist = Path(environment_value("SIGNOFF_NETLIST")).resolve()
        folder  = Path(environment_value("SIGNOFF_DIR")).resolve() / "noise"
        output  = run_ngspice(folder, build_deck(header, netlist, TEMPLATE.read_text()))
        result  = measure(folder, output)
    except (RunError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

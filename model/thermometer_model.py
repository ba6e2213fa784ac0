# ============================================================================
# thermometer_model.py   codes, trim and trimmed error of the thermometer
# ============================================================================

import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.stats import norm

# ----------------------------------------------------------------------------
# Constants of the design
# ----------------------------------------------------------------------------

BOLTZMANN      = 1.380649e-23
CHARGE         = 1.602176634e-19
KELVIN         = 273.15

PAIR_RATIO     = 8          # MP2 units over MP1 units
OUTPUT_RATIO   = 1.0        # MPO over MP1
CORE_UNITS     = 10         # rppd units of R
LOAD_UNITS     = 33         # rppd units of R_L, beside its rhigh segment

CLOCK_S        = 100e-9
FULL_CODES     = {"fine": 1024, "fast": 256}

# The logic's own edge reaches the reset buffer about 0.3 ns after the clock
# edge (d_cosim) plus half of the bridge's 1 ns edge. The block runs time
# the release from the source edge, so the model adds it back.
LOGIC_DELAY_S  = 0.8e-9

# ----------------------------------------------------------------------------
# Trim and noise
# ----------------------------------------------------------------------------

TRIM_POINTS_C     = (0.0, 85.0)
TRIM_CONVERSIONS  = 64

# A 1 C grid aliased the slow corner's quantisation sawtooth into steps, so
# the error is taken every 0.1 C. Tenths come from dividing integers, which
# puts the trim points on the grid exactly.
GRID_C            = np.arange(-400, 1251) / 10.0

# flicker wander from trim to reading, and between the two trim points
READING_AGE_S     = 10 * 365.25 * 86400
TRIM_GAP_S        = 3600.0
EULER_GAMMA       = 0.5772156649

# band of one reading, the top of the .noise flicker integral
FLICKER_LOW_HZ    = 1.0
FLICKER_HIGH_HZ   = 1e4

NOISE_SIGMAS      = 3.0


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Core: V_TEMP = (R_L/R) * n_sf * Vt * ln(N), copied 1:1
# ----------------------------------------------------------------------------

def thermal_voltage(temperature_c):
    return BOLTZMANN * (np.asarray(temperature_c, dtype=float) + KELVIN) / CHARGE


def resistor_ratio(unit_ohm, high_ohm):
    unit_ohm = np.asarray(unit_ohm, dtype=float)
    return (LOAD_UNITS * unit_ohm + np.asarray(high_ohm, dtype=float)) / (CORE_UNITS * unit_ohm)


def core_voltage(temperature_c, slope_factor, ratio):
    return OUTPUT_RATIO * ratio * slope_factor * thermal_voltage(temperature_c) * math.log(PAIR_RATIO)


def slope_factor_of(temperature_c, vtemp_v, ratio):
    return np.asarray(vtemp_v, dtype=float) / core_voltage(temperature_c, 1.0, ratio)


def rising(name, temperatures):
    temperatures = np.asarray(temperatures, dtype=float)
    if temperatures.ndim != 1 or len(temperatures) < 5:
        raise ModelError(f"{name}: {temperatures.size} temperatures, fewer than five")
    if np.any(np.diff(temperatures) <= 0):
        raise ModelError(f"{name}: the temperatures do not rise")
    return temperatures


def finite(name, values, count):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,):
        raise ModelError(f"{name}: {values.size} values for {count} temperatures")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: a value is not finite")
    return values


def covers(name, temperatures, span=(GRID_C[0], GRID_C[-1])):
    if temperatures[0] > span[0] + 1e-9 or temperatures[-1] < span[1] - 1e-9:
        raise ModelError(f"{name}: {temperatures[0]:g} to {temperatures[-1]:g} C does not cover "
                         f"{span[0]:g} to {span[1]:g} C")


class Core:
    """n_sf(T) and R_L/R(T) of one core, from its DC sweep."""

    def __init__(self, temperatures_c, vtemp_v, unit_ohm, high_ohm):
        temperatures_c = rising("core", temperatures_c)
        count          = len(temperatures_c)
        covers("core", temperatures_c)
        vtemp_v  = finite("core VTEMP", vtemp_v, count)
        unit_ohm = finite("core rppd unit", unit_ohm, count)
        high_ohm = finite("core rhigh segment", high_ohm, count)
        if np.any(vtemp_v <= 0) or np.any(unit_ohm <= 0) or np.any(high_ohm <= 0):
            raise ModelError("core: VTEMP or a resistor is not positive")

        self.temperatures_c = temperatures_c
        self.ratio          = resistor_ratio(unit_ohm, high_ohm)
        self.slope_factor   = slope_factor_of(temperatures_c, vtemp_v, self.ratio)
        self._slope_factor  = CubicSpline(temperatures_c, self.slope_factor)
        self._ratio         = CubicSpline(temperatures_c, self.ratio)

    def vtemp(self, temperature_c):
        return core_voltage(temperature_c, self._slope_factor(temperature_c), self._ratio(temperature_c))


# ----------------------------------------------------------------------------
# Ramp and comparator: t = (V_TEMP - V_start)/S + t_delay
# ----------------------------------------------------------------------------

class Crossing:
    """Ramp start, slope and comparator delay of one range over temperature."""

    def __init__(self, temperatures_c, start_v, slope_v_per_s, delay_s):
        temperatures_c = rising("ramp", temperatures_c)
        count          = len(temperatures_c)
        covers("ramp", temperatures_c)
        start_v       = finite("ramp start", start_v, count)
        slope_v_per_s = finite("ramp slope", slope_v_per_s, count)
        delay_s       = finite("comparator delay", delay_s, count)
        if np.any(slope_v_per_s <= 0):
            raise ModelError("ramp: a slope is not positive")

        self.temperatures_c = temperatures_c
        self.start_v        = start_v
        self.slope_v_per_s  = slope_v_per_s
        self.delay_s        = delay_s
        self._start         = CubicSpline(temperatures_c, start_v)
        self._slope         = CubicSpline(temperatures_c, slope_v_per_s)
        self._delay         = CubicSpline(temperatures_c, delay_s)

    # time from the clock edge that releases the ramp to the logic's input
    def time(self, temperature_c, vtemp_v):
        ramp = (vtemp_v - self._start(temperature_c)) / self._slope(temperature_c)
        return ramp + self._delay(temperature_c) + LOGIC_DELAY_S


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

# CODE = floor(t / T_clock); a crossing before the release is an underflow
# (code 0), one past the last count an overflow (the full code)
def codes(crossing_s, range_name):
    full   = FULL_CODES[range_name]
    counts = np.floor(np.asarray(crossing_s, dtype=float) / CLOCK_S)
    underflow = counts < 0
    overflow  = counts > full - 1
    return np.clip(counts, 0, full - 1).astype(int), underflow, overflow


# expected code of a conversion whose white noise is sigma codes
def mean_code(counts_exact, sigma_codes, range_name):
    full = FULL_CODES[range_name]
    if sigma_codes < 0 or not math.isfinite(sigma_codes):
        raise ModelError(f"the noise of a code, {sigma_codes}, is not a sigma")
    if sigma_codes == 0:
        return float(np.clip(math.floor(counts_exact), 0, full - 1))

    reach = 8 * sigma_codes + 2
    low   = math.floor(counts_exact - reach)
    high  = math.floor(counts_exact + reach)
    codes_k = np.arange(low, high + 1)
    weights = norm.cdf((codes_k + 1 - counts_exact) / sigma_codes) - norm.cdf((codes_k - counts_exact) / sigma_codes)
    return float(np.sum(np.clip(codes_k, 0, full - 1) * weights) / np.sum(weights))


# ----------------------------------------------------------------------------
# Two-point trim
# ----------------------------------------------------------------------------

def trim_line(code_cold, code_hot, trim_points_c=TRIM_POINTS_C):
    cold_c, hot_c = trim_points_c
    if not hot_c > cold_c:
        raise ModelError(f"trim points {cold_c} and {hot_c} C are not in rising order")
    gain = (code_hot - code_cold) / (hot_c - cold_c)
    if not gain > 0:
        raise ModelError(f"the code does not rise from {cold_c} to {hot_c} C")
    return gain, code_cold - gain * cold_c


def readings(codes_read, code_cold, code_hot, trim_points_c=TRIM_POINTS_C):
    gain, offset = trim_line(code_cold, code_hot, trim_points_c)
    return (np.asarray(codes_read, dtype=float) - offset) / gain


# weights of the two trim codes in a reading at each temperature
def trim_weights(temperature_c, trim_points_c=TRIM_POINTS_C):
    cold_c, hot_c = trim_points_c
    hot = (np.asarray(temperature_c, dtype=float) - cold_c) / (hot_c - cold_c)
    return 1 - hot, hot


# ----------------------------------------------------------------------------
# Noise of a trimmed reading, in C
# ----------------------------------------------------------------------------

# Variance of the difference of two readings tau apart under K/f noise,
# each reading band-limited at f_high.
def flicker_wander(flicker_k, tau_s, high_hz=FLICKER_HIGH_HZ):
    return 2 * flicker_k * (math.log(2 * math.pi * high_hz * tau_s) + EULER_GAMMA)


# K of S = K/f from the flicker share integrated over the reading's band
def flicker_coefficient(flicker_c, low_hz=FLICKER_LOW_HZ, high_hz=FLICKER_HIGH_HZ):
    return flicker_c ** 2 / math.log(high_hz / low_hz)


def noise_sigma(temperature_c, white_c, flicker_c, trim_points_c=TRIM_POINTS_C):
    if white_c < 0 or flicker_c < 0:
        raise ModelError(f"noise shares {white_c} and {flicker_c} C are not both positive")
    weight_cold, weight_hot = trim_weights(temperature_c, trim_points_c)
    flicker_k = flicker_coefficient(flicker_c)

    reading = white_c ** 2
    trims   = (weight_cold ** 2 + weight_hot ** 2) * white_c ** 2 / TRIM_CONVERSIONS
    wander  = (flicker_wander(flicker_k, READING_AGE_S)
               + np.abs(weight_cold * weight_hot) * flicker_wander(flicker_k, TRIM_GAP_S))
    return np.sqrt(reading + trims + wander)


# ----------------------------------------------------------------------------
# Whole conversion
# ----------------------------------------------------------------------------

def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to take the worst of")
    return float(np.max(np.abs(values)))


class Thermometer:
    """Codes of both ranges and the fine range's error after trim."""

    def __init__(self, core, crossings, white_c=0.0, flicker_c=0.0):
        self.core      = core
        self.crossings = crossings
        self.white_c   = white_c
        self.flicker_c = flicker_c

    # the converter at the core's temperature unless given its own
    def exact_counts(self, temperature_c, range_name, converter_c=None):
        crossing = self.crossings[range_name]
        if converter_c is None:
            converter_c = temperature_c
        return crossing.time(converter_c, self.core.vtemp(temperature_c)) / CLOCK_S

    def codes(self, temperature_c, range_name):
        crossing = self.crossings[range_name]
        return codes(crossing.time(temperature_c, self.core.vtemp(temperature_c)), range_name)

    def sensitivity(self, temperature_c, range_name="fine", step_c=0.5):
        rise = self.exact_counts(temperature_c + step_c, range_name) - self.exact_counts(temperature_c - step_c, range_name)
        return rise / (2 * step_c)

    # mean of the trim conversions, white noise in codes at that point
    def trim_code(self, temperature_c):
        sigma_codes = self.white_c * abs(self.sensitivity(temperature_c))
        return mean_code(float(self.exact_counts(temperature_c, "fine")), sigma_codes, "fine")

    def error(self, grid_c=GRID_C, trim_points_c=TRIM_POINTS_C):
        code_cold = self.trim_code(trim_points_c[0])
        code_hot  = self.trim_code(trim_points_c[1])
        fine, underflow, overflow = self.codes(grid_c, "fine")

        systematic = readings(fine, code_cold, code_hot, trim_points_c) - grid_c
        noise      = noise_sigma(grid_c, self.white_c, self.flicker_c, trim_points_c)
        bound      = np.abs(systematic) + NOISE_SIGMAS * noise
        return {
            "temperature_c": np.asarray(grid_c, dtype=float),
            "code":          fine,
            "systematic_c":  systematic,
            "noise_sigma_c": noise,
            "bound_c":       bound,
            "flags":         int(np.count_nonzero(underflow | overflow)),
            "trim_codes":    (code_cold, code_hot),
        }


# ----------------------------------------------------------------------------
# Remote channel, converter apart from the core
# ----------------------------------------------------------------------------

# every 5 C of the converter's range, both ends included
CONVERTER_GRID_C = np.arange(-40, 126, 5, dtype=float)


def remote_error(thermometer, converter_grid_c=CONVERTER_GRID_C, grid_c=GRID_C,
                 trim_points_c=TRIM_POINTS_C):
    """Fine error of a remote core trimmed with the die uniform, read with the
    converter at each temperature of converter_grid_c."""
    converter_grid_c = np.asarray(converter_grid_c, dtype=float)
    if converter_grid_c.ndim != 1 or converter_grid_c.size == 0:
        raise ModelError("no converter temperatures")
    if not np.all(np.isfinite(converter_grid_c)):
        raise ModelError("a converter temperature is not finite")

    code_cold = thermometer.trim_code(trim_points_c[0])
    code_hot  = thermometer.trim_code(trim_points_c[1])
    noise     = noise_sigma(grid_c, thermometer.white_c, thermometer.flicker_c, trim_points_c)

    systematic = np.empty((converter_grid_c.size, np.size(grid_c)))
    for row, converter_c in enumerate(converter_grid_c):
        counts = thermometer.exact_counts(grid_c, "fine", np.full(np.shape(grid_c), converter_c))
        fine, _, _ = codes(counts * CLOCK_S, "fine")
        systematic[row] = readings(fine, code_cold, code_hot, trim_points_c) - grid_c

    bound = np.abs(systematic) + NOISE_SIGMAS * noise
    worst_row, worst_column = np.unravel_index(np.argmax(bound), bound.shape)
    return {
        "converter_c":  converter_grid_c,
        "systematic_c": systematic,
        "bound_c":      bound,
        "worst_c":      float(bound[worst_row, worst_column]),
        "worst_at":     (float(converter_grid_c[worst_row]), float(np.asarray(grid_c)[worst_column])),
    }

# ============================================================================
# test_model.py   known answers of the thermometer model
# ============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import thermometer_model as model                                      # noqa: E402
from block_runs import (BlockError, crossing_parameters, parse_core_sweep,  # noqa: E402
                        parse_ramp_compare, printed)
from model_fit import largest_difference                              # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"

TEMPERATURES = np.arange(-40.0, 126.0, 5.0)


def straight_core(millivolts_per_kelvin=1.2):
    vtemp = millivolts_per_kelvin * 1e-3 * (TEMPERATURES + model.KELVIN)
    return model.Core(TEMPERATURES, vtemp, np.full_like(TEMPERATURES, 3900.0),
                      np.full_like(TEMPERATURES, 28000.0))


def flat_crossing(slope_v_per_s=6e3, start_v=0.0, delay_s=0.0):
    temperatures = (-40, 0, 40, 85, 125)
    count = len(temperatures)
    return model.Crossing(temperatures, [start_v] * count, [slope_v_per_s] * count, [delay_s] * count)


# ----------------------------------------------------------------------------
# Trim line
# ----------------------------------------------------------------------------

class TrimTest(unittest.TestCase):

    def test_straight_line_leaves_no_error(self):
        codes = 400.0 + 2.0 * model.GRID_C
        readings = model.readings(codes, 400.0, 570.0)
        self.assertLess(np.max(np.abs(readings - model.GRID_C)), 1e-9)

    def test_known_bow_leaves_its_residual(self):
        gain, bow = 2.0, 1e-3
        grid  = list(model.GRID_C)
        codes = 400.0 + gain * model.GRID_C + bow * model.GRID_C * (model.GRID_C - 85)
        error = model.readings(codes, codes[grid.index(0.0)], codes[grid.index(85.0)]) - model.GRID_C
        self.assertAlmostEqual(error[0], 2.5, places=9)          # -40 C
        self.assertAlmostEqual(error[-1], 2.5, places=9)         # 125 C
        self.assertAlmostEqual(error[grid.index(40.0)], bow * 40 * -45 / gain, places=9)

    def test_swapped_trim_points_fail(self):
        with self.assertRaises(model.ModelError):
            model.trim_line(400.0, 570.0, (85.0, 0.0))
        with self.assertRaises(model.ModelError):
            model.trim_line(570.0, 400.0)

    def test_grid_is_tenths_from_m40_to_125c(self):
        self.assertEqual(len(model.GRID_C), 1651)
        self.assertEqual(model.GRID_C[0], -40.0)
        self.assertEqual(model.GRID_C[-1], 125.0)
        np.testing.assert_allclose(np.diff(model.GRID_C), 0.1, rtol=0, atol=1e-9)
        self.assertIn(0.0, list(model.GRID_C))
        self.assertIn(85.0, list(model.GRID_C))
        self.assertIn(27.3, list(model.GRID_C))

    def test_weights_at_125c(self):
        cold, hot = model.trim_weights(125.0)
        self.assertAlmostEqual(cold, -40 / 85)
        self.assertAlmostEqual(hot, 125 / 85)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

class CodeTest(unittest.TestCase):

    def test_known_crossing_gives_known_code(self):
        crossing = flat_crossing(slope_v_per_s=6e3)
        time = crossing.time(27.0, 0.36)
        self.assertAlmostEqual(time, 60e-6 + model.LOGIC_DELAY_S, delta=1e-12)
        code, underflow, overflow = model.codes(time, "fine")
        self.assertEqual(int(code), 600)
        self.assertFalse(underflow or overflow)

    def test_start_and_delay_move_the_code_their_own_way(self):
        base  = flat_crossing().time(27.0, 0.36)
        start = flat_crossing(start_v=0.006).time(27.0, 0.36)
        delay = flat_crossing(delay_s=200e-9).time(27.0, 0.36)
        self.assertAlmostEqual((base - start) / model.CLOCK_S, 10.0, places=6)
        self.assertAlmostEqual((delay - base) / model.CLOCK_S, 2.0, places=6)

    def test_flags(self):
        codes, underflow, overflow = model.codes([-1e-9, 102.35e-6, 102.45e-6], "fine")
        self.assertEqual(list(codes), [0, 1023, 1023])
        self.assertEqual(list(underflow), [True, False, False])
        self.assertEqual(list(overflow), [False, False, True])
        codes, _, overflow = model.codes([25.65e-6], "fast")
        self.assertEqual(int(codes[0]), 255)
        self.assertTrue(overflow[0])

    def test_mean_code(self):
        self.assertEqual(model.mean_code(100.7, 0.0, "fine"), 100.0)
        self.assertAlmostEqual(model.mean_code(100.3, 2.0, "fine"), 99.8, places=3)
        with self.assertRaises(model.ModelError):
            model.mean_code(100.3, float("nan"), "fine")

    def test_core_returns_its_sweep(self):
        core = straight_core()
        self.assertAlmostEqual(float(core.vtemp(27.0)), 1.2e-3 * 300.15, places=9)
        self.assertAlmostEqual(float(core.vtemp(28.5)), 1.2e-3 * 301.65, places=9)

    def test_core_slope_factor(self):
        core = straight_core()
        ratio = (33 * 3900.0 + 28000.0) / (10 * 3900.0)
        expected = 1.2e-3 / (ratio * model.BOLTZMANN / model.CHARGE * math.log(8))
        self.assertAlmostEqual(core.slope_factor[0], expected, places=9)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

class NoiseTest(unittest.TestCase):

    def test_wander_known_answer(self):
        tau = math.e / (2 * math.pi * model.FLICKER_HIGH_HZ)
        self.assertAlmostEqual(model.flicker_wander(1.0, tau), 2 * (1 + model.EULER_GAMMA), places=9)

    def test_sigma_at_the_cold_trim_point(self):
        white, flicker = 0.1, 0.07
        k = flicker ** 2 / math.log(1e4)
        expected = math.sqrt(white ** 2 * (1 + 1 / 64) + model.flicker_wander(k, model.READING_AGE_S))
        self.assertAlmostEqual(float(model.noise_sigma(0.0, white, flicker)), expected, places=12)

    def test_sigma_grows_beyond_the_trim_points(self):
        sigma = model.noise_sigma(np.array([42.5, 125.0]), 0.1, 0.07)
        self.assertGreater(sigma[1], sigma[0])


# ----------------------------------------------------------------------------
# Whole model
# ----------------------------------------------------------------------------

class ThermometerTest(unittest.TestCase):

    def test_straight_ptat_line_leaves_only_quantisation(self):
        thermometer = model.Thermometer(straight_core(), {"fine": flat_crossing(), "fast": flat_crossing(24e3)})
        error = thermometer.error()
        self.assertAlmostEqual(thermometer.sensitivity(27.0), 2.0, places=6)
        self.assertLessEqual(np.max(np.abs(error["systematic_c"])), 1.0 / 2.0 + 1e-9)
        self.assertEqual(error["flags"], 0)
        np.testing.assert_allclose(error["bound_c"], np.abs(error["systematic_c"]))

    # At 2 codes/C a 1 C grid lands on the same phase of every code and
    # sees no error; the 0.1 C grid sees the whole half-degree tooth.
    def test_grid_sees_the_whole_quantisation_tooth(self):
        thermometer = model.Thermometer(straight_core(), {"fine": flat_crossing(), "fast": flat_crossing(24e3)})
        whole_degrees = thermometer.error(np.arange(-40.0, 125.5, 1.0))["systematic_c"]
        tenths        = thermometer.error()
        self.assertLess(np.ptp(whole_degrees), 1e-9)
        self.assertAlmostEqual(float(np.ptp(tenths["systematic_c"])), 0.4, places=9)
        np.testing.assert_array_equal(tenths["temperature_c"], model.GRID_C)

    def test_slow_ramp_overflows_when_hot(self):
        thermometer = model.Thermometer(straight_core(), {"fine": flat_crossing(4.5e3), "fast": flat_crossing(24e3)})
        error = thermometer.error()
        self.assertGreater(error["flags"], 0)
        counts = np.floor((1.2e-3 * (model.GRID_C + model.KELVIN) / 4.5e3 + model.LOGIC_DELAY_S) / model.CLOCK_S)
        self.assertEqual(error["flags"], int(np.count_nonzero(counts > 1023)))

    def test_halved_slope_cannot_be_trimmed(self):
        thermometer = model.Thermometer(straight_core(), {"fine": flat_crossing(3e3), "fast": flat_crossing(24e3)})
        with self.assertRaises(model.ModelError):
            thermometer.error()


class RemoteTest(unittest.TestCase):

    def test_flat_converter_reads_as_the_uniform_die(self):
        thermometer = model.Thermometer(straight_core(), {"fine": flat_crossing(), "fast": flat_crossing(24e3)})
        remote  = model.remote_error(thermometer)
        uniform = thermometer.error()
        self.assertAlmostEqual(remote["worst_c"], float(np.max(uniform["bound_c"])), places=9)
        self.assertEqual(remote["bound_c"].shape, (len(model.CONVERTER_GRID_C), len(model.GRID_C)))

    # 200 ns/C from the core and 20 ns/C of delay from the converter: the
    # uniform trim takes 220 ns/C, so a reading errs by 20/220 of the
    # converter's difference from the core, 15 C at 165 C apart
    def test_converter_delay_drift_known_answer(self):
        temperatures = (-40, 0, 40, 85, 125)
        delay = [20e-9 * (value + 40) for value in temperatures]
        drifting = model.Crossing(temperatures, [0.0] * 5, [6e3] * 5, delay)
        thermometer = model.Thermometer(straight_core(), {"fine": drifting, "fast": flat_crossing(24e3)})
        remote = model.remote_error(thermometer, converter_grid_c=[-40.0, 125.0])
        grid = list(model.GRID_C)
        cold_core_hot_converter = remote["systematic_c"][1][grid.index(-40.0)]
        hot_core_cold_converter = remote["systematic_c"][0][grid.index(125.0)]
        self.assertAlmostEqual(cold_core_hot_converter, 15.0, delta=0.5)
        self.assertAlmostEqual(hot_core_cold_converter, -15.0, delta=0.5)
        self.assertAlmostEqual(remote["worst_c"], 15.0, delta=0.5)

    def test_worst_in_both_orders_of_the_converter_grid(self):
        temperatures = (-40, 0, 40, 85, 125)
        delay = [20e-9 * (value + 40) for value in temperatures]
        drifting = model.Crossing(temperatures, [0.0] * 5, [6e3] * 5, delay)
        thermometer = model.Thermometer(straight_core(), {"fine": drifting, "fast": flat_crossing(24e3)})
        rising  = model.remote_error(thermometer, converter_grid_c=[27.0, 125.0])
        falling = model.remote_error(thermometer, converter_grid_c=[125.0, 27.0])
        self.assertAlmostEqual(rising["worst_c"], falling["worst_c"], places=12)
        self.assertEqual(rising["worst_at"][0], 125.0)
        self.assertEqual(falling["worst_at"][0], 125.0)

    def test_missing_or_garbled_converter_grid_fails(self):
        thermometer = model.Thermometer(straight_core(), {"fine": flat_crossing(), "fast": flat_crossing(24e3)})
        with self.assertRaises(model.ModelError):
            model.remote_error(thermometer, converter_grid_c=[])
        with self.assertRaises(model.ModelError):
            model.remote_error(thermometer, converter_grid_c=[27.0, float("nan")])


class WorstTest(unittest.TestCase):

    def test_worst_in_both_orders(self):
        self.assertEqual(model.worst([0.1, -2.0, 1.0]), 2.0)
        self.assertEqual(model.worst([1.0, -2.0, 0.1]), 2.0)
        self.assertEqual(model.worst([3.0, -2.0]), 3.0)
        self.assertEqual(model.worst([-2.0, 3.0]), 3.0)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(model.ModelError):
            model.worst([])
        with self.assertRaises(model.ModelError):
            model.worst([1.0, float("nan")])

    def test_largest_code_difference_in_both_orders(self):
        self.assertEqual(largest_difference([10, 20, 31], [10, 22, 30]), 2)
        self.assertEqual(largest_difference([10, 22, 30], [10, 20, 31]), 2)
        with self.assertRaises(BlockError):
            largest_difference([1, 2], [1])


# ----------------------------------------------------------------------------
# Block outputs
# ----------------------------------------------------------------------------

class BlockOutputTest(unittest.TestCase):

    def test_core_sweep_case(self):
        core = parse_core_sweep(CASES / "core_sweep.txt")
        self.assertAlmostEqual(float(core.vtemp(-40.0)), 0.2887114, places=6)
        self.assertAlmostEqual(float(core.vtemp(125.0)), 0.4714530, places=6)

    def test_core_sweep_missing_or_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "core_sweep.txt"
            with self.assertRaises(BlockError):
                parse_core_sweep(path)
            path.write_text("-40 0.29 -40 3900\n")
            with self.assertRaises(BlockError):
                parse_core_sweep(path)
            path.write_text("\n".join(f"{t} 0.3 {t} 3900 {t + 1} 28000" for t in range(-40, 130, 5)))
            with self.assertRaises(BlockError):
                parse_core_sweep(path)
            path.write_text("-40 0.29 -40 nan -40 28000\n" * 6)
            with self.assertRaises(BlockError):
                parse_core_sweep(path)

    def test_crossing_known_answer(self):
        release = 1.6505e-6
        time = np.arange(0, 100e-6, 10e-9)
        ramp = np.where(time > release, 0.002 + 6e3 * (time - release), 0.0)
        line_crossing = release + (0.36 - 0.002) / 6e3
        start, slope, delay = crossing_parameters(time, ramp, line_crossing + 150e-9, 0.36, "fine")
        self.assertAlmostEqual(start, 0.002, places=9)
        self.assertAlmostEqual(slope / 6e3, 1.0, places=9)
        self.assertAlmostEqual(delay, 150e-9, delta=1e-12)

    def test_output_before_release_fails(self):
        time = np.arange(0, 100e-6, 10e-9)
        with self.assertRaises(BlockError):
            crossing_parameters(time, 6e3 * time, 1e-6, 0.36, "fine")

    def test_missing_or_garbled_printed_value(self):
        with self.assertRaises(BlockError):
            printed("output_fine_s", "output_fast_s = 1e-5\n")
        with self.assertRaises(BlockError):
            printed("output_fine_s", "output_fine_s = nan\n")
        with self.assertRaises(BlockError):
            printed("output_fine_s", "output_fine_s = 1e-5\noutput_fine_s = 2e-5\n")

    def test_ramp_compare_without_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BlockError):
                parse_ramp_compare(folder, "output_fine_s = 6e-5\noutput_fast_s = 1.2e-4\n", 0.36)


if __name__ == "__main__":
    unittest.main()

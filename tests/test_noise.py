# ============================================================================
# test_noise.py   known answers and bad input for benches/noise.py
# ============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import noise                                    # noqa: E402
from noise import NoiseError                    # noqa: E402

FREQUENCY = np.logspace(0, 8, 161)
WHITE     = 1e-14
FLICKER   = 1e-10


def spectrum(white=WHITE, flicker=FLICKER):
    return white + flicker / FREQUENCY


def write_spectrum(folder, name, *columns):
    rows = np.column_stack([value for column in columns for value in (FREQUENCY, column)])
    path = Path(folder) / name
    np.savetxt(path, rows)
    return path


# ----------------------------------------------------------------------------
# Integration and the white plus flicker fit
# ----------------------------------------------------------------------------

class SplitTest(unittest.TestCase):

    def test_fit_finds_white_and_flicker(self):
        white, flicker = noise.fit_white_flicker(FREQUENCY, spectrum())
        self.assertAlmostEqual(white / WHITE, 1, places=6)
        self.assertAlmostEqual(flicker / FLICKER, 1, places=6)

    def test_white_only_has_no_flicker(self):
        _, flicker = noise.fit_white_flicker(FREQUENCY, spectrum(flicker=0))
        self.assertLess(flicker, 1e-6 * FLICKER)

    def test_total_and_flicker_known(self):
        total, flicker = noise.split(FREQUENCY, spectrum())
        expected_total = WHITE * (1e8 - 1) + FLICKER * math.log(1e8)
        self.assertAlmostEqual(total / expected_total, 1, delta=0.01)
        self.assertAlmostEqual(flicker / (FLICKER * math.log(1e4)), 1, delta=0.01)

    def test_flicker_never_exceeds_total(self):
        total, flicker = noise.split(FREQUENCY, spectrum(white=0))
        self.assertLessEqual(flicker, total)

    def test_negative_density_fails(self):
        density = spectrum()
        density[3] = -1e-12
        with self.assertRaises(NoiseError):
            noise.fit_white_flicker(FREQUENCY, density)


# ----------------------------------------------------------------------------
# Blocks referred to VTEMP
# ----------------------------------------------------------------------------

class BlockTest(unittest.TestCase):

    def test_ramp_white_averages_over_the_crossing_time(self):
        current, vtemp = 50e-9, 0.36
        density = np.full_like(FREQUENCY, 1e-13)
        total, flicker = noise.ramp_share(FREQUENCY, density, current, vtemp)
        window = noise.crossing_time(vtemp)
        expected = (1e-13 / current) ** 2 * vtemp ** 2 / (2 * window)
        self.assertAlmostEqual(window, 59.46e-6, delta=0.01e-6)
        self.assertAlmostEqual(total / expected, 1, delta=0.02)
        self.assertLess(flicker, 1e-3 * total)

    def test_ramp_flicker_is_weighted_below_the_window(self):
        current, vtemp = 50e-9, 0.36
        density = np.sqrt(1e-26 / FREQUENCY)
        _, flicker = noise.ramp_share(FREQUENCY, density, current, vtemp)
        unweighted = 1e-26 / current ** 2 * vtemp ** 2 * math.log(1e4)
        self.assertLess(flicker, unweighted)
        self.assertGreater(flicker, 0.5 * unweighted)

    def test_ramp_needs_positive_current(self):
        with self.assertRaises(NoiseError):
            noise.ramp_share(FREQUENCY, np.ones_like(FREQUENCY), 0.0, 0.36)

    def test_comparator_divides_by_the_low_frequency_gain(self):
        gain = 1000.0
        output = np.sqrt(spectrum()) * gain
        (total, _), found = noise.comparator_share(FREQUENCY, output, output / gain)
        self.assertAlmostEqual(found, gain, places=6)
        reference, _ = noise.split(FREQUENCY, spectrum())
        self.assertAlmostEqual(total / reference, 1, places=9)

    def test_comparator_without_gain_fails(self):
        density = np.sqrt(spectrum())
        with self.assertRaises(NoiseError):
            noise.comparator_share(FREQUENCY, density, density * 2)


# ----------------------------------------------------------------------------
# Degrees
# ----------------------------------------------------------------------------

class FigureTest(unittest.TestCase):

    def test_known_figures(self):
        gain = 1e-3
        shares = {"vtemp": (0.9e-8, 0.4e-8), "ramp": (0.04e-8, 0.0), "comparator": (0.06e-8, 0.05e-8)}
        result = noise.figures(shares, gain)
        self.assertAlmostEqual(result["reading_noise_c"], 0.1, places=9)
        self.assertAlmostEqual(result["flicker_noise_c"], math.sqrt(0.45e-8) / gain, places=9)
        self.assertAlmostEqual(result["vtemp_white_c"], math.sqrt(0.5e-8) / gain, places=9)
        self.assertAlmostEqual(result["vtemp_flicker_c"], math.sqrt(0.4e-8) / gain, places=9)
        self.assertAlmostEqual(result["comparator_white_c"], math.sqrt(0.01e-8) / gain, places=9)

    def test_gain_must_be_positive(self):
        with self.assertRaises(NoiseError):
            noise.figures({"vtemp": (1e-8, 0.0)}, -1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

class InputTest(unittest.TestCase):

    def test_spectrum_read_back(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_spectrum(folder, "s.txt", np.sqrt(spectrum()))
            frequency, (density,) = noise.read_spectrum(path)
        self.assertEqual(len(frequency), 161)
        self.assertAlmostEqual(density[0], math.sqrt(WHITE + FLICKER), places=15)

    def test_missing_spectrum_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(NoiseError):
                noise.read_spectrum(Path(folder) / "absent.txt")

    def test_garbled_spectrum_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "s.txt"
            path.write_text("1.0 2.0\nten 3.0\n" * 30)
            with self.assertRaises(NoiseError):
                noise.read_spectrum(path)

    def test_nan_in_spectrum_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            density = np.sqrt(spectrum())
            density[10] = np.nan
            path = write_spectrum(folder, "s.txt", density)
            with self.assertRaises(NoiseError):
                noise.read_spectrum(path)

    def test_short_band_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "s.txt"
            rows = np.column_stack([FREQUENCY[:100], np.ones(100)])
            np.savetxt(path, rows)
            with self.assertRaises(NoiseError):
                noise.read_spectrum(path)

    def test_wrong_column_count_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_spectrum(folder, "s.txt", np.ones_like(FREQUENCY))
            with self.assertRaises(NoiseError):
                noise.read_spectrum(path, columns=2)

    def test_printed_value(self):
        self.assertEqual(noise.printed_value("vtemp_v", "x\nvtemp_v = 0.361\n"), 0.361)

    def test_missing_or_doubled_value_fails(self):
        for output in ("nothing here\n", "vtemp_v = 0.36\nvtemp_v = 0.37\n", "vtemp_v = nan\n"):
            with self.assertRaises(NoiseError):
                noise.printed_value("vtemp_v", output)

    def test_header_without_temperature_fails(self):
        with self.assertRaises(NoiseError):
            noise.build_deck(".param vdd=1.2\n", Path("cells.spice"), "title\nbody\n")


if __name__ == "__main__":
    unittest.main()

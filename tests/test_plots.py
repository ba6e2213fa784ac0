# ============================================================================
# test_plots.py   known answers and bad input for the datasheet plots
# ============================================================================

import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path

import gdstk
import numpy as np

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "doc"))

import plot_error                               # noqa: E402
import plot_layout                              # noqa: E402
import plot_noise                               # noqa: E402
import plot_remote                              # noqa: E402
import plot_runs                                # noqa: E402
import plot_startup                             # noqa: E402
import plot_transfer                            # noqa: E402
import plot_wake                                # noqa: E402
from plot_runs import PlotError                 # noqa: E402


# The cases keep signoff's command.log and run.log as .txt files, since no
# log is committed; a copy gives them back the names that the readers take.
LOG_NAMES = {"command.txt": "command.log", "run.txt": "run.log"}


class CaseFolder:
    """A copy of one case folder as a run folder, to read or spoil."""

    def __init__(self, case):
        self.case = CASES / case

    def __enter__(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name) / self.case.name
        shutil.copytree(self.case, self.folder)
        for path in list(self.folder.rglob("*.txt")):
            if path.name in LOG_NAMES:
                path.rename(path.with_name(LOG_NAMES[path.name]))
        return self.folder

    def __exit__(self, *exception):
        self.temporary.cleanup()


def replace_in(path, old, new):
    text = path.read_text()
    if old not in text:
        raise AssertionError(f"{old!r} is not in {path}")
    path.write_text(text.replace(old, new, 1))


# ----------------------------------------------------------------------------
# Run folders and printed figures
# ----------------------------------------------------------------------------

class RunFolderTest(unittest.TestCase):

    def test_echo_and_meas_lines_read(self):
        figures = plot_runs.printed_figures(CASES / "startup" / "run.txt")
        self.assertEqual(figures["t0"], 1e-5)
        self.assertEqual(figures["final_ramp"], 0.09)
        self.assertEqual(figures["vtemp_settle_us"], 100)

    def test_missing_log_fails(self):
        with self.assertRaises(PlotError):
            plot_runs.printed_figures(CASES / "startup" / "no_such.txt")

    def test_missing_figure_fails(self):
        figures = plot_runs.printed_figures(CASES / "startup" / "run.txt")
        with self.assertRaises(PlotError):
            plot_runs.figure_of(figures, "restart_us", "run.log")

    def test_core_source_from_the_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            cells = Path(folder) / "cells.spice"
            cells.write_text("* The cells of bench noise\n* ptat_core, extracted by Magic\n")
            self.assertEqual(plot_runs.core_source(folder), "PTAT core extracted")
            cells.write_text("* The cells of bench noise\n* ptat_core\n")
            self.assertEqual(plot_runs.core_source(folder), "PTAT core schematic")

    def test_missing_cells_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(PlotError):
                plot_runs.core_source(folder)

    def test_samples_in_number_order(self):
        with tempfile.TemporaryDirectory() as run:
            for name in ("tt", "tt_sample_10", "tt_sample_2", "tt_sample_1", "slow_sample_1"):
                (Path(run) / "spec" / "model_error" / name).mkdir(parents=True)
            names = [folder.name for folder in plot_runs.sample_folders(run, "model_error")]
            self.assertEqual(names, ["tt_sample_1", "tt_sample_2", "tt_sample_10"])

    def test_run_named_by_configuration_and_commit(self):
        with tempfile.TemporaryDirectory() as build:
            run = Path(build) / "thermometer"
            run.mkdir()
            (Path(build) / "thermometer.commit").write_text("84164f5\n")
            self.assertEqual(plot_runs.run_name(run), "signoff/thermometer.toml at commit 84164f5")
            sim = Path(build) / "thermometer.sim.wake"
            sim.mkdir()
            (Path(build) / "thermometer.sim.wake.commit").write_text("84164f5-dirty")
            self.assertEqual(plot_runs.run_name(sim), "signoff/thermometer.toml at commit 84164f5-dirty")

    def test_run_without_or_with_a_garbled_commit_fails(self):
        with tempfile.TemporaryDirectory() as build:
            run = Path(build) / "thermometer"
            run.mkdir()
            with self.assertRaises(PlotError):
                plot_runs.run_name(run)
            (Path(build) / "thermometer.commit").write_text("/tmp/tmp.x1y2z3\n")
            with self.assertRaises(PlotError):
                plot_runs.run_name(run)

    def test_missing_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as run:
            with self.assertRaises(PlotError):
                plot_runs.run_folder(run, "noise", "tt")

    def test_missing_input_ends_with_status_one(self):
        def missing():
            raise PlotError("input missing")
        with redirect_stderr(io.StringIO()) as message:
            self.assertEqual(plot_runs.run_main("plot_case", missing), 1)
        self.assertIn("plot_case: input missing", message.getvalue())


# ----------------------------------------------------------------------------
# Transfer curves
# ----------------------------------------------------------------------------

class TransferTest(unittest.TestCase):

    def test_fine_codes_known(self):
        temperatures, codes = plot_transfer.read_codes(CASES / "fine_span" / "command.txt", "fine")
        self.assertEqual(list(temperatures), [-40, 0, 25, 50, 85, 105, 125])
        self.assertEqual(list(codes), [480, 552, 600, 645, 708, 744, 780])

    def test_fast_codes_known(self):
        temperatures, codes = plot_transfer.read_codes(CASES / "fast_sweep" / "command.txt", "fast")
        self.assertEqual(list(temperatures), list(range(-40, 126, 15)))
        self.assertEqual(codes[0], 120)
        self.assertEqual(codes[-1], 196)

    def test_missing_log_fails(self):
        with self.assertRaises(PlotError):
            plot_transfer.read_codes(CASES / "fine_span" / "no_such.txt", "fine")

    def test_missing_temperature_fails(self):
        with CaseFolder("fine_span") as folder:
            replace_in(folder / "command.log", "code_105c = 744\n", "")
            with self.assertRaises(PlotError):
                plot_transfer.read_codes(folder / "command.log", "fine")

    def test_garbled_code_fails(self):
        with CaseFolder("fine_span") as folder:
            replace_in(folder / "command.log", "code_25c = 600", "code_25c = 6O0")
            with self.assertRaises(PlotError):
                plot_transfer.read_codes(folder / "command.log", "fine")

    def test_code_beyond_the_range_fails(self):
        with CaseFolder("fast_sweep") as folder:
            replace_in(folder / "command.log", "code_125c = 196", "code_125c = 296")
            with self.assertRaises(PlotError):
                plot_transfer.read_codes(folder / "command.log", "fast")

    def test_twice_printed_code_fails(self):
        with CaseFolder("fine_span") as folder:
            with (folder / "command.log").open("a") as log:
                log.write("code_0c = 553\n")
            with self.assertRaises(PlotError):
                plot_transfer.read_codes(folder / "command.log", "fine")


class RemoteTest(unittest.TestCase):

    def test_table_known(self):
        table = plot_remote.read_remote(CASES / "model_error" / "remote_error.txt")
        self.assertEqual(list(table["temperature_c"]), [-40, 0, 27, 85, 125])
        self.assertAlmostEqual(table["bound_c"][-40.0][-1], 2.4)
        self.assertAlmostEqual(table["bound_c"][125.0][0], 2.1)
        self.assertAlmostEqual(table["bound_c"][27.0][2], 0.75)

    def test_missing_table_fails(self):
        with self.assertRaises(PlotError):
            plot_remote.read_remote(CASES / "model_error" / "no_such.txt")

    def test_garbled_or_other_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "remote_error.txt"
            text = (CASES / "model_error" / "remote_error.txt").read_text()
            path.write_text(text.replace("2.4000", "2.4O00"))
            with self.assertRaises(PlotError):
                plot_remote.read_remote(path)
            path.write_text(text.replace("bound_converter_27c", "bound_converter_20c"))
            with self.assertRaises(PlotError):
                plot_remote.read_remote(path)
            path.write_text(text.replace("0.9000 1.2000", "-0.9000 1.2000"))
            with self.assertRaises(PlotError):
                plot_remote.read_remote(path)


# ----------------------------------------------------------------------------
# Model error after trim
# ----------------------------------------------------------------------------

class ErrorTest(unittest.TestCase):

    def test_table_known(self):
        table = plot_error.read_error(CASES / "model_error" / "model_error.txt")
        self.assertEqual(list(table["temperature_c"]), [-40, 0, 27, 85, 125])
        self.assertEqual(list(table["code"]), [477, 551, 601, 707, 782])
        self.assertAlmostEqual(table["systematic_c"][-1], -0.5)
        self.assertAlmostEqual(table["bound_c"][2], 0.7)

    def test_missing_table_fails(self):
        with self.assertRaises(PlotError):
            plot_error.read_error(CASES / "model_error" / "no_such.txt")

    def test_garbled_number_fails(self):
        with CaseFolder("model_error") as folder:
            replace_in(folder / "model_error.txt", "0.2500 0.1500", "0.2500 O.1500")
            with self.assertRaises(PlotError):
                plot_error.read_error(folder / "model_error.txt")

    def test_other_columns_fail(self):
        with CaseFolder("model_error") as folder:
            replace_in(folder / "model_error.txt", "noise_sigma_c bound_c", "bound_c noise_sigma_c")
            with self.assertRaises(PlotError):
                plot_error.read_error(folder / "model_error.txt")

    def test_short_row_fails(self):
        with CaseFolder("model_error") as folder:
            replace_in(folder / "model_error.txt", "85.0 707 0.0000 0.2000 0.6000", "85.0 707 0.0000 0.2000")
            with self.assertRaises(PlotError):
                plot_error.read_error(folder / "model_error.txt")

    def test_bound_that_does_not_add_up_fails(self):
        with CaseFolder("model_error") as folder:
            replace_in(folder / "model_error.txt", "0.1500 0.7000", "0.1500 0.9000")
            with self.assertRaises(PlotError):
                plot_error.read_error(folder / "model_error.txt")

    # tenths of a code's sawtooth, its least value first in one degree and
    # last in the next
    def test_band_of_each_degree(self):
        temperatures = np.arange(-400, -380) / 10.0
        values = np.concatenate([np.linspace(-0.5, 0.4, 10), np.linspace(0.4, -0.5, 10)])
        centres, lows, highs = plot_error.band(temperatures, values)
        np.testing.assert_allclose(centres, [-39.55, -38.55])
        np.testing.assert_allclose(lows, [-0.5, -0.5])
        np.testing.assert_allclose(highs, [0.4, 0.4])

    def test_band_of_a_whole_degree_grid_is_the_line(self):
        table = plot_error.read_error(CASES / "model_error" / "model_error.txt")
        centres, lows, highs = plot_error.band(table["temperature_c"], table["systematic_c"])
        np.testing.assert_array_equal(centres, table["temperature_c"])
        np.testing.assert_array_equal(lows, table["systematic_c"])
        np.testing.assert_array_equal(highs, table["systematic_c"])

    def test_band_of_unequal_lengths_fails(self):
        with self.assertRaises(PlotError):
            plot_error.band([0.0, 0.1, 0.2], [0.1, 0.2])
        with self.assertRaises(PlotError):
            plot_error.band([], [])

    def test_run_without_mismatch_samples_fails(self):
        with tempfile.TemporaryDirectory() as run:
            for corner in plot_runs.CORNERS:
                shutil.copytree(CASES / "model_error", Path(run) / "spec" / "model_error" / corner)
            with self.assertRaises(PlotError):
                plot_error.read_runs(run)


# ----------------------------------------------------------------------------
# Reading noise
# ----------------------------------------------------------------------------

class NoiseTest(unittest.TestCase):

    def test_density_known(self):
        with CaseFolder("noise") as folder:
            spectrum = plot_noise.read_noise(folder)
        frequency, density = spectrum["frequency"], spectrum["density"]
        self.assertEqual(len(frequency), 25)
        self.assertAlmostEqual(spectrum["reading_c"], 0.4004)
        self.assertAlmostEqual(spectrum["gain_v_per_c"], 1e-3)

        # 1 Hz: VTEMP, the ramp's 1e-6 relative at 0.31 V, the comparator's input
        expected = 1.01e-10 / (1 + 1e-6) + 1e-12 * 0.31 ** 2 + 1.1e-11 / (1 + 1e-10)
        self.assertAlmostEqual(density[0] / expected, 1, delta=1e-5)

        # 100 MHz: 5120 ramp periods of 51.2 us, where the ramp's sinc is zero
        expected = 1e-12 / (1 + 1e10) + 1e-12 / (1 + 1e6)
        self.assertAlmostEqual(density[-1] / expected, 1, delta=1e-4)

    def test_missing_spectrum_fails(self):
        with CaseFolder("noise") as folder:
            (folder / "noise" / "ramp_noise.txt").unlink()
            with self.assertRaises(PlotError):
                plot_noise.read_noise(folder)

    def test_garbled_spectrum_fails(self):
        with CaseFolder("noise") as folder:
            with (folder / "noise" / "vtemp_noise.txt").open("a") as spectrum:
                spectrum.write("1.000000e+09 nan\n")
            with self.assertRaises(PlotError):
                plot_noise.read_noise(folder)

    def test_missing_printed_gain_fails(self):
        with CaseFolder("noise") as folder:
            replace_in(folder / "command.log", "gain_mv_per_c = 1\n", "")
            with self.assertRaises(PlotError):
                plot_noise.read_noise(folder)

    def test_spectra_that_miss_the_printed_figure_fail(self):
        with CaseFolder("noise") as folder:
            replace_in(folder / "command.log", "reading_noise_c = 0.4004", "reading_noise_c = 0.5004")
            with self.assertRaises(PlotError):
                plot_noise.read_noise(folder)

    def test_missing_deck_output_fails(self):
        with CaseFolder("noise") as folder:
            (folder / "noise" / "run.log").unlink()
            with self.assertRaises(PlotError):
                plot_noise.read_noise(folder)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

class StartupTest(unittest.TestCase):

    def test_waveforms_known(self):
        with CaseFolder("startup") as folder:
            waves = plot_startup.read_startup(folder)
        self.assertEqual(len(waves["time_s"]), 11)
        self.assertAlmostEqual(waves["time_s"][-1], 200e-6)
        self.assertAlmostEqual(waves["supply_v"][3], 1.2)
        self.assertAlmostEqual(waves["vtemp_v"][-1], 0.3612)
        self.assertAlmostEqual(waves["core_drop_v"][3], 0.1)
        self.assertAlmostEqual(waves["core_final_v"], 0.09)
        self.assertAlmostEqual(waves["vtemp_final_v"], 0.3612)
        self.assertAlmostEqual(waves["start_s"], 1e-5)
        self.assertAlmostEqual(waves["vtemp_settle_us"], 100)

    def test_missing_waveforms_fail(self):
        with CaseFolder("startup") as folder:
            (folder / "startup_waveforms.txt").unlink()
            with self.assertRaises(PlotError):
                plot_startup.read_startup(folder)

    def test_garbled_waveforms_fail(self):
        with CaseFolder("startup") as folder:
            replace_in(folder / "startup_waveforms.txt", "0.3550", "0.35S0")
            with self.assertRaises(PlotError):
                plot_startup.read_startup(folder)

    def test_other_vectors_fail(self):
        with CaseFolder("startup") as folder:
            replace_in(folder / "startup_waveforms.txt", "v(vtemp_ramp)", "v(vtemp_seq)")
            with self.assertRaises(PlotError):
                plot_startup.read_startup(folder)

    def test_falling_time_fails(self):
        with CaseFolder("startup") as folder:
            replace_in(folder / "startup_waveforms.txt", " 8.0e-05", " 5.0e-05")
            with self.assertRaises(PlotError):
                plot_startup.read_startup(folder)

    def test_missing_final_value_fails(self):
        with CaseFolder("startup") as folder:
            replace_in(folder / "run.log", "vt_final", "vt_first")
            with self.assertRaises(PlotError):
                plot_startup.read_startup(folder)


# ----------------------------------------------------------------------------
# Wake
# ----------------------------------------------------------------------------

class WakeTest(unittest.TestCase):

    # PD falls at 10 us, releases at 14 and 22 us, VALID at 20 and 28 us
    def test_waveforms_known(self):
        with CaseFolder("wake") as folder:
            wake = plot_wake.read_wake(folder)
        np.testing.assert_allclose(wake["time_us"], [-6, -0.1, 0.1, 2, 3.9, 4.1, 9.9, 10.1])
        self.assertAlmostEqual(wake["release_us"], 4)
        self.assertAlmostEqual(wake["valid_us"], 10)

        # time-weighted over 22 to 28 us; the samples' plain mean is 0.0967
        self.assertAlmostEqual(wake["core_final_v"], 0.0985)
        self.assertAlmostEqual(wake["vtemp_steady_v"], 0.36)
        self.assertAlmostEqual(wake["vbp_steady_v"], 0.70)

        # 12 us and 14.1 us
        self.assertAlmostEqual(wake["core_percent"][3], 40)
        self.assertAlmostEqual(wake["vtemp_mv"][3], -5)
        self.assertAlmostEqual(wake["vbp_mv"][3], -2)
        self.assertAlmostEqual(wake["vbp_mv"][5], 3)

    def test_missing_waveforms_fail(self):
        with CaseFolder("wake") as folder:
            (folder / "wake_waveforms.txt").unlink()
            with self.assertRaises(PlotError):
                plot_wake.read_wake(folder)

    def test_other_vectors_fail(self):
        with CaseFolder("wake") as folder:
            replace_in(folder / "wake_waveforms.txt", "v(xanalog.vbp)", "v(xanalog.vbn)")
            with self.assertRaises(PlotError):
                plot_wake.read_wake(folder)

    def test_garbled_waveforms_fail(self):
        with CaseFolder("wake") as folder:
            replace_in(folder / "wake_waveforms.txt", "0.3598", "0.35g8")
            with self.assertRaises(PlotError):
                plot_wake.read_wake(folder)

    def test_falling_time_fails(self):
        with CaseFolder("wake") as folder:
            replace_in(folder / "wake_waveforms.txt", " 1.2e-05", " 9.0e-06")
            with self.assertRaises(PlotError):
                plot_wake.read_wake(folder)

    def test_equal_times_before_the_second_valid_fail(self):
        with CaseFolder("wake") as folder:
            replace_in(folder / "wake_waveforms.txt", " 2.3e-05", " 2.21e-05")
            with self.assertRaises(PlotError):
                plot_wake.read_wake(folder)

    # wrdata's digits at the second wake, past the part read
    def test_equal_times_after_the_second_valid_pass(self):
        with CaseFolder("wake") as folder:
            replace_in(folder / "wake_waveforms.txt", " 3.0e-05", " 2.81e-05")
            self.assertAlmostEqual(plot_wake.read_wake(folder)["core_final_v"], 0.0985)

    def test_too_few_rows_fail(self):
        with CaseFolder("wake") as folder:
            path = folder / "wake_waveforms.txt"
            lines = path.read_text().splitlines(keepends=True)
            path.write_text("".join(lines[:4 + plot_wake.MIN_ROWS - 1]))
            with self.assertRaises(PlotError):
                plot_wake.read_wake(folder)

    def test_run_without_second_valid_fails(self):
        with CaseFolder("wake") as folder:
            path = folder / "wake_waveforms.txt"
            lines = path.read_text().splitlines(keepends=True)
            path.write_text("".join(lines[:-2]))
            with self.assertRaises(PlotError):
                plot_wake.read_wake(folder)

    def test_missing_release_fails(self):
        with CaseFolder("wake") as folder:
            replace_in(folder / "run.log", "release_1 ", "release_2 ")
            with self.assertRaises(PlotError):
                plot_wake.read_wake(folder)

    def test_log_of_another_run_fails(self):
        with CaseFolder("wake") as folder:
            replace_in(folder / "run.log", "1.400000e-05", "1.500000e-05")
            with self.assertRaises(PlotError):
                plot_wake.read_wake(folder)
        with CaseFolder("wake") as folder:
            replace_in(folder / "run.log", "1.000000e-05", "1.100000e-05")
            with self.assertRaises(PlotError):
                plot_wake.read_wake(folder)

    def test_corner_runs_replace_their_corner(self):
        runs = plot_wake.corner_runs("ci", ["slow=lead/wake_slow"])
        self.assertEqual(runs, {"tt": "ci", "slow": "lead/wake_slow", "fast": "ci"})
        self.assertEqual(plot_wake.corner_runs("ci", None), {"tt": "ci", "slow": "ci", "fast": "ci"})

    def test_bad_corner_runs_fail(self):
        for options in (["ss=lead"], ["slow"], ["slow="], ["tt=a", "tt=b"]):
            with self.assertRaises(PlotError, msg=str(options)):
                plot_wake.corner_runs("ci", options)


# ----------------------------------------------------------------------------
# Layout, from a GDS written here, since the project commits none
# ----------------------------------------------------------------------------

class LayoutTest(unittest.TestCase):

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name)

    def tearDown(self):
        self.temporary.cleanup()

    def write_gds(self, top="ptat_core"):
        library = gdstk.Library()
        cell = library.new_cell(top)
        cell.add(gdstk.rectangle((0, 0), (10, 20), layer=8, datatype=0))
        cell.add(gdstk.rectangle((2, 2), (4, 6), layer=1, datatype=0))
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=63, datatype=0))
        path = self.folder / "core.gds"
        library.write_gds(str(path))
        return path

    def test_shapes_and_box_known(self):
        shapes, box = plot_layout.read_layout(self.write_gds())
        self.assertEqual(sorted(shapes), [(1, 0), (8, 0)])
        self.assertEqual(len(shapes[(8, 0)]), 1)
        np.testing.assert_allclose(box, [(0, 0), (10, 20)])

    def test_missing_gds_fails(self):
        with self.assertRaises(PlotError):
            plot_layout.read_layout(self.folder / "none.gds")

    def test_garbled_gds_fails(self):
        path = self.folder / "garbled.gds"
        path.write_bytes(b"not a stream file\n" * 20)
        with self.assertRaises(PlotError):
            plot_layout.read_layout(path)

    def test_other_top_cell_fails(self):
        with self.assertRaises(PlotError):
            plot_layout.read_layout(self.write_gds(top="ramp_gen"))


if __name__ == "__main__":
    unittest.main()

# ============================================================================
# test_bench_times.py   known answers and bad input of bench_times.py
# ============================================================================

import os
import shutil
import sys
import tempfile
import time
import unittest
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench_times" / "run"
sys.path.insert(0, str(ROOT / "doc"))

import bench_times                              # noqa: E402
from bench_times import BenchTimeError          # noqa: E402

# The case keeps signoff's logs as .txt files and its spec folders as
# spec_runs, since no log and no spec folder is committed; a copy gives
# them back the names that the reader takes.
LOG_NAMES   = {"run.txt": "run.log", "command.txt": "command.log", "post.txt": "post.log"}
FOLDER_NAME = ("spec_runs", "spec")

# the logic_sim command's wall time, which the stamps of a copy can't hold
COMMAND_WALL_S = 12.0


def case_copy(folder):
    copy = Path(folder) / "run"
    shutil.copytree(CASES, copy)
    for path in sorted(copy.rglob(FOLDER_NAME[0]), reverse=True):
        path.rename(path.with_name(FOLDER_NAME[1]))
    for path in list(copy.rglob("*.txt")):
        if path.name in LOG_NAMES:
            path.rename(path.with_name(LOG_NAMES[path.name]))
    return copy


def fixed_wall(folder, path):
    return COMMAND_WALL_S


def row_of(text, bench):
    rows = [line for line in text.splitlines() if line.startswith(f"| {bench} |")]
    if len(rows) != 1:
        raise AssertionError(f"{len(rows)} rows of {bench}")
    return [word.strip() for word in rows[0].strip("|").split("|")]


def run_log(cpu="12.50", elapsed="13.000"):
    return (f"code = 600\nTotal elapsed time (seconds) = {elapsed} \n\n"
            f"ngspice cpu time (seconds) = {cpu}\nNote: Simulation executed from .control section \n")


def one_run_folder(folder, text, corner="tt"):
    run = Path(folder) / "spec" / "line" / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    return folder


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

class CaseTest(unittest.TestCase):

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.times = bench_times.run_times(case_copy(self.temporary.name), fixed_wall)

    def tearDown(self):
        self.temporary.cleanup()

    # two runs of 120 and 240 s of CPU, the longer one 250 s of wall
    def test_command_counts_its_runs(self):
        time = self.times["", "fine_span", "slow"]
        self.assertAlmostEqual(time.cpu_s, 360.0, places=6)
        self.assertEqual(time.runs, 2)
        self.assertAlmostEqual(time.wall_s, 250.0, places=6)

    def test_deck_reads_cpu_not_elapsed(self):
        self.assertAlmostEqual(self.times["", "line", "tt"].cpu_s, 30.0, places=6)
        self.assertAlmostEqual(self.times["", "line", "slow"].cpu_s, 90.0, places=6)
        self.assertAlmostEqual(self.times["", "line", "slow"].wall_s, 95.5, places=6)

    def test_post_run_adds_to_the_deck(self):
        time = self.times["", "conversion", "tt"]
        self.assertAlmostEqual(time.cpu_s, 120.0, places=6)
        self.assertEqual(time.runs, 2)

    def test_fault_rerun_keeps_its_group(self):
        time = self.times["faults/reset_switch_lv/run", "model_error", "tt"]
        self.assertAlmostEqual(time.cpu_s, 6.0, places=6)

    def test_command_without_ngspice_shows_its_wall(self):
        time = self.times["", "logic_sim", "tt"]
        self.assertEqual(time.runs, 0)
        self.assertAlmostEqual(time.wall_s, COMMAND_WALL_S, places=6)

    def test_table(self):
        text = bench_times.table(self.times)
        header = [word.strip() for word in text.splitlines()[0].strip("|").split("|")]
        self.assertEqual(header, ["Bench", "tt", "slow", "tt samples", "Total", "Longest run, wall"])
        self.assertEqual(row_of(text, "fine_span"), ["fine_span", "", "6.0", "", "6.0", "4.2"])
        self.assertEqual(row_of(text, "line"), ["line", "0.5", "1.5", "2.0 (2 runs)", "4.0", "1.6"])
        self.assertEqual(row_of(text, "logic_sim"), ["logic_sim", "0.2 wall", "", "", "0.2", "0.2"])
        self.assertIn("CPU minutes in all: 12.3", text)

    # the longest run is picked whichever order the runs come in
    def test_longest_run_in_both_orders(self):
        slow_first = {("", "line", "slow"): bench_times.RunTime(90.0, 1, 95.5),
                      ("", "line", "tt"):   bench_times.RunTime(30.0, 1, 31.0)}
        tt_first   = dict(reversed(list(slow_first.items())))
        for times in (slow_first, tt_first):
            self.assertEqual(row_of(bench_times.table(times), "line")[-1], "1.6")

    def test_folders_merge(self):
        with tempfile.TemporaryDirectory() as other:
            one_run_folder(other, run_log(), "fast")
            times = bench_times.merged_times([case_copy(self.temporary.name + "/second"), other], fixed_wall)
            self.assertAlmostEqual(times["", "line", "fast"].cpu_s, 12.5, places=6)
            self.assertAlmostEqual(times["", "line", "tt"].cpu_s, 30.0, places=6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

class BadInputTest(unittest.TestCase):

    def assert_fails(self, text):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchTimeError):
                bench_times.run_times(one_run_folder(folder, text), fixed_wall)

    def test_run_without_cpu_line_fails(self):
        self.assert_fails(run_log().replace("ngspice cpu time (seconds) = 12.50\n", ""))

    def test_run_without_elapsed_line_fails(self):
        self.assert_fails(run_log().replace("Total elapsed", "Total"))

    def test_garbled_cpu_time_fails(self):
        for cpu in ("twelve", "nan", "-1.0", "1.2.3"):
            self.assert_fails(run_log(cpu=cpu))

    def test_two_cpu_lines_fail(self):
        self.assert_fails(run_log() + "ngspice cpu time (seconds) = 3.00\n")

    def test_empty_log_fails(self):
        self.assert_fails("")

    def test_missing_spec_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchTimeError):
                bench_times.run_times(folder, fixed_wall)

    def test_folder_without_runs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "spec").mkdir()
            (Path(folder) / "cells" / "ptat_core").mkdir(parents=True)
            (Path(folder) / "cells" / "ptat_core" / "run.log").write_text(run_log())
            with self.assertRaises(BenchTimeError):
                bench_times.run_times(folder, fixed_wall)

    def test_same_run_in_two_folders_fails(self):
        with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            one_run_folder(first, run_log())
            one_run_folder(second, run_log())
            with self.assertRaises(BenchTimeError):
                bench_times.merged_times([first, second], fixed_wall)

    def test_garbled_stamps_fail(self):
        for line in ("", "1000 command.log", "1000 ten command.log", "0 1030 command.log",
                     "- 1030 command.log", "1030 1000 command.log"):
            with self.assertRaises(BenchTimeError):
                bench_times.stamp_span("command.log", line)


# ----------------------------------------------------------------------------
# Stamps of a real command log
# ----------------------------------------------------------------------------

class StampTest(unittest.TestCase):

    def test_stamp_span_known_answer(self):
        self.assertAlmostEqual(bench_times.stamp_span("command.log", "1000.000 1012.500 command.log"),
                               12.5, places=6)

    def test_command_wall_from_file_stamps(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "command.log"
            log.write_text("failures = 0\n")
            later = time.time() + 100.0
            os.utime(log, (later, later))
            self.assertAlmostEqual(bench_times.command_wall(folder, "command.log"), 100.0, delta=5.0)


if __name__ == "__main__":
    unittest.main()

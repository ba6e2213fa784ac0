# ============================================================================
# test_flow.py   known answers and bad reports for flow/run_flow.py
# ============================================================================

import io
import json
import os
import shutil
import sys
import tempfile
import time
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow                                 # noqa: E402
from run_flow import FlowError                  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def case_json(name):
    return json.loads(case(name))


# ----------------------------------------------------------------------------
# Violation counts
# ----------------------------------------------------------------------------

class RouteDrcTest(unittest.TestCase):

    def test_known_count(self):
        count = run_flow.route_drc_violations(case("route_drc.rpt"), case_json("route_metrics.json"))
        self.assertEqual(count, 3)

    def test_clean_route_is_an_empty_report(self):
        self.assertEqual(run_flow.route_drc_violations("", {"detailedroute__route__drc_errors": 0}), 0)

    def test_report_and_metrics_disagree(self):
        with self.assertRaises(FlowError):
            run_flow.route_drc_violations("", case_json("route_metrics.json"))

    def test_garbled_report_fails(self):
        with self.assertRaises(FlowError):
            run_flow.route_drc_violations("Short on Metal2 near (49.34, 67.10)\n",
                                          {"detailedroute__route__drc_errors": 0})

    def test_missing_metric_fails(self):
        with self.assertRaises(FlowError):
            run_flow.route_drc_violations(case("route_drc.rpt"), {})


class AntennaTest(unittest.TestCase):

    def test_last_check_counts(self):
        self.assertEqual(run_flow.antenna_violations(case("route_tail.txt"), case("antenna.rpt")), 1)

    def test_clean_check_has_an_empty_report(self):
        log = "[INFO ANT-0002] Found 0 net violations.\n"
        self.assertEqual(run_flow.antenna_violations(log, ""), 0)

    def test_violations_without_report_fail(self):
        with self.assertRaises(FlowError):
            run_flow.antenna_violations(case("route_tail.txt"), "")

    def test_log_without_check_fails(self):
        with self.assertRaises(FlowError):
            run_flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n", "")


class DrvTest(unittest.TestCase):

    def test_known_count(self):
        self.assertEqual(run_flow.drv_violations(case_json("final_report.json")), 3)

    def test_count_not_taken_is_caught(self):
        # -1 is ORFS's mark of a count not taken, and must not cancel a violation
        metrics = case_json("final_report.json")
        metrics["finish__timing__drv__max_cap"] = -1
        with self.assertRaises(FlowError):
            run_flow.drv_violations(metrics)

    def test_fractional_count_fails(self):
        metrics = case_json("final_report.json")
        metrics["finish__timing__drv__max_slew"] = 0.5
        with self.assertRaises(FlowError):
            run_flow.drv_violations(metrics)

    def test_missing_metric_fails(self):
        metrics = case_json("final_report.json")
        del metrics["finish__timing__drv__max_fanout"]
        with self.assertRaises(FlowError):
            run_flow.drv_violations(metrics)


class LayoutDrcTest(unittest.TestCase):

    def test_rules_and_density_apart(self):
        rules, density = run_flow.layout_drc_violations(case("layout_drc.lyrdb"), case("layout_drc_log.txt"))
        self.assertEqual((rules, density), (2, 1))

    def test_total_disagrees(self):
        with self.assertRaises(FlowError):
            run_flow.layout_drc_violations(case("layout_drc.lyrdb"), "Number of DRC errors: 2\n")

    def test_truncated_database_fails(self):
        database = case("layout_drc.lyrdb")
        with self.assertRaises(FlowError):
            run_flow.layout_drc_violations(database[:len(database) // 2], case("layout_drc_log.txt"))

    def test_database_without_items_fails(self):
        with self.assertRaises(FlowError):
            run_flow.layout_drc_violations("<report-database/>", case("layout_drc_log.txt"))


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

class SlackTest(unittest.TestCase):

    def test_known_slack(self):
        report = case("timing_slow.txt")
        run_flow.check_timing_report(report)
        self.assertEqual(run_flow.worst_slack(report, "max"), 8.4846)
        self.assertEqual(run_flow.worst_slack(report, "min"), 0.4046)

    def test_negative_slack_keeps_its_sign(self):
        self.assertEqual(run_flow.worst_slack(case("timing_fast.txt"), "min"), -0.0213)

    def test_worst_of_unequal_corners_in_both_orders(self):
        self.assertEqual(run_flow.worst_over_corners({"slow": 0.4046, "fast": -0.0213}), -0.0213)
        self.assertEqual(run_flow.worst_over_corners({"slow": -0.0213, "fast": 0.4046}), -0.0213)
        self.assertEqual(run_flow.worst_over_corners({"fast": 9.3689, "slow": 8.4846}), 8.4846)
        self.assertEqual(run_flow.worst_over_corners({"fast": 8.4846, "slow": 9.3689}), 8.4846)

    def test_missing_corner_fails(self):
        with self.assertRaises(FlowError):
            run_flow.worst_over_corners({"slow": 8.4846})

    def test_infinite_slack_fails(self):
        with self.assertRaises(FlowError):
            run_flow.worst_slack("worst slack max INF\n", "max")

    def test_garbled_slack_fails(self):
        with self.assertRaises(FlowError):
            run_flow.worst_slack("worst slack max 8.48.46\n", "max")

    def test_absent_slack_fails(self):
        with self.assertRaises(FlowError):
            run_flow.worst_slack(case("timing_slow.txt"), "recovery")


class TimingReportTest(unittest.TestCase):

    def test_unfinished_session_fails(self):
        report = case("timing_slow.txt").replace("timing complete", "")
        with self.assertRaises(FlowError):
            run_flow.check_timing_report(report)

    def test_unconstrained_endpoint_fails(self):
        report = case("timing_fast.txt").replace(
            "check_setup begin\n", "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n")
        with self.assertRaises(FlowError):
            run_flow.check_timing_report(report)

    def test_connected_net_without_parasitics_fails(self):
        report = case("timing_slow.txt").replace("unconnected output clkload1/Y\n", "")
        with self.assertRaises(FlowError):
            run_flow.check_timing_report(report)


# ----------------------------------------------------------------------------
# Clock gate
# ----------------------------------------------------------------------------

class ClockGateTest(unittest.TestCase):

    def test_known_gate_slacks(self):
        self.assertEqual(run_flow.clock_gate_slacks(case("timing_slow.txt")), (98.3610, 1.1267))

    def test_violated_hold_keeps_its_sign(self):
        self.assertEqual(run_flow.clock_gate_slacks(case("timing_fast.txt")), (99.1976, -0.0150))

    def test_gate_lost_in_the_flow_fails(self):
        report = case("timing_slow.txt").replace("clock gates 1", "clock gates 0")
        with self.assertRaises(FlowError):
            run_flow.clock_gate_slacks(report)

    def test_missing_count_fails(self):
        report = case("timing_slow.txt").replace("clock gates 1\n", "")
        with self.assertRaises(FlowError):
            run_flow.clock_gate_slacks(report)

    def test_enable_timed_as_a_flop_fails(self):
        # a gate that STA does not know as a clock gate gives no gating check
        report = case("timing_slow.txt").replace(
            "Endpoint: clock_gate (rising clock gating-check end-point clocked by clk)",
            "Endpoint: clock_gate (rising edge-triggered flip-flop clocked by clk)")
        with self.assertRaises(FlowError):
            run_flow.clock_gate_slacks(report)

    def test_sign_against_its_verdict_fails(self):
        report = case("timing_fast.txt").replace("-0.0150   slack (VIOLATED)", "0.0150   slack (VIOLATED)")
        with self.assertRaises(FlowError):
            run_flow.clock_gate_slacks(report)

    def test_section_without_slack_fails(self):
        report = case("timing_slow.txt").replace("            98.3610   slack (MET)\n", "")
        with self.assertRaises(FlowError):
            run_flow.clock_gate_slacks(report)

    def test_synthesised_gate_count(self):
        line = "  sg13g2_lgcp_1 clock_gate (\n"
        self.assertEqual(run_flow.synthesised_gates("module m;\n" + line + "endmodule\n"), 1)
        with self.assertRaises(FlowError):
            run_flow.synthesised_gates("module m;\nendmodule\n")
        with self.assertRaises(FlowError):
            run_flow.synthesised_gates("module m;\n" + line + line + "endmodule\n")


# ----------------------------------------------------------------------------
# Bounded steps
# ----------------------------------------------------------------------------

# a stand-in step that counts its starts in a file and sleeps for as long
# as the seconds that the file's line count picks
STEP_SCRIPT = """
import sys, time
from pathlib import Path
starts = Path(sys.argv[1])
with open(starts, "a") as output:
    output.write("start\\n")
sleeps = [float(word) for word in sys.argv[2:]]
count = len(starts.read_text().split())
time.sleep(sleeps[min(count, len(sleeps)) - 1])
"""


class BoundedStepTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path   = Path(self.folder.name)
        self.log    = self.path / "step.log"
        self.starts = self.path / "starts.txt"
        self.cleared = 0
        grace = mock.patch.object(run_flow, "STOP_GRACE_S", 1)
        grace.start()
        self.addCleanup(grace.stop)
        self.addCleanup(self.folder.cleanup)

    def step(self, *sleeps, bound=0.5):
        def clear():
            self.cleared += 1

        command = [sys.executable, "-c", STEP_SCRIPT, str(self.starts)] + [str(s) for s in sleeps]
        errors = io.StringIO()
        with redirect_stderr(errors):
            try:
                return run_flow.run_with_rerun("step", command, self.log, bound, clear)
            finally:
                self.errors = errors.getvalue()

    def started(self):
        return len(self.starts.read_text().split())

    def test_quick_step_runs_once(self):
        reruns = self.step(0)
        self.assertEqual((reruns, self.started(), self.cleared), (0, 1, 0))
        self.assertEqual(self.errors, "")

    def test_one_hang_gives_one_rerun(self):
        reruns = self.step(60, 0)
        self.assertEqual((reruns, self.started(), self.cleared), (1, 2, 1))
        self.assertEqual(self.errors.count("rerunning it once"), 1)
        self.assertIn("rerunning it once", self.log.read_text())

    def test_second_hang_fails(self):
        begin = time.monotonic()
        with self.assertRaises(FlowError) as caught:
            self.step(60, 60)
        self.assertLess(time.monotonic() - begin, 10)
        self.assertIn("on its rerun too", str(caught.exception))
        self.assertEqual((self.started(), self.cleared), (2, 1))
        self.assertEqual(self.errors.count("rerunning it once"), 1)
        self.assertIn("no further rerun", self.log.read_text())

    def test_failed_step_is_not_rerun(self):
        command = [sys.executable, "-c", "import sys; sys.exit(3)"]
        with redirect_stderr(io.StringIO()), self.assertRaises(FlowError) as caught:
            run_flow.run_with_rerun("step", command, self.log, 5)
        self.assertIn("exit status 3", str(caught.exception))


# A stand-in yosys that answers -V and then never returns, as yosys did
# when it blocked on yosys-abc's pipe, run through the flow's own make
STAND_IN = """#!/bin/sh
if [ "$1" = "-V" ]; then
    echo "Yosys stand-in"
    exit 0
fi
if [ -n "$PASS_AFTER" ] && [ -e "$PASS_AFTER" ]; then
    exec "$REAL_YOSYS" "$@"
fi
echo $$ >> "$STAND_IN_PIDS"
if [ -n "$PASS_AFTER" ]; then
    touch "$PASS_AFTER"
fi
exec sleep 600
"""


class HungSynthesisTest(unittest.TestCase):

    # The rerun that passes is a real synthesis, 4 s alone and longer on a
    # loaded machine, so that case gets a wider bound
    def run_synthesis(self, pass_after):
        if not os.environ.get("FLOW_HOME"):
            self.fail("FLOW_HOME is not set; the test needs the OpenROAD flow")
        real = shutil.which("yosys")
        if real is None:
            self.fail("yosys is not on the PATH")

        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name)
        stand_in = path / "yosys"
        stand_in.write_text(STAND_IN)
        stand_in.chmod(0o755)
        self.pids = path / "pids.txt"

        environment = {"YOSYS_EXE": str(stand_in), "REAL_YOSYS": real,
                       "STAND_IN_PIDS": str(self.pids),
                       "PASS_AFTER": str(path / "hung_once") if pass_after else ""}
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment), mock.patch.object(run_flow, "STOP_GRACE_S", 1), \
             redirect_stdout(output), redirect_stderr(errors):
            bound = "synth=20" if pass_after else "synth=3"
            status = run_flow.main(["--work", str(path / "work"), "--synth-only", "--bound", bound])
        return status, output.getvalue(), errors.getvalue()

    def hung_pids(self):
        return [int(word) for word in self.pids.read_text().split()]

    def assert_stopped(self, pid):
        # a stopped stand-in is gone or a zombie awaiting its parent
        try:
            state = Path(f"/proc/{pid}/stat").read_text().split(")")[-1].split()[0]
        except FileNotFoundError:
            return
        self.assertEqual(state, "Z", f"stand-in {pid} still runs")

    def test_hang_twice_reruns_once_then_fails(self):
        status, output, errors = self.run_synthesis(pass_after=False)
        self.assertEqual(status, 1)
        self.assertEqual(errors.count("rerunning it once"), 1)
        self.assertIn("on its rerun too", errors)
        self.assertNotIn("reruns =", output)
        self.assertEqual(len(self.hung_pids()), 2)
        for pid in self.hung_pids():
            self.assert_stopped(pid)

    def test_hang_once_passes_on_the_rerun(self):
        status, output, errors = self.run_synthesis(pass_after=True)
        self.assertEqual(status, 0, errors)
        self.assertEqual(errors.count("rerunning it once"), 1)
        self.assertIn("reruns = 1", output.split("\n"))
        self.assertEqual(len(self.hung_pids()), 1)
        self.assert_stopped(self.hung_pids()[0])


# ----------------------------------------------------------------------------
# Temporary folder
# ----------------------------------------------------------------------------

# A stand-in yosys that notes its TMPDIR and whether that folder exists,
# and fails, so that the run ends on a failure
RECORDING_STAND_IN = """#!/bin/sh
if [ "$1" = "-V" ]; then
    echo "Yosys stand-in"
    exit 0
fi
if [ -d "$TMPDIR" ]; then
    echo "$TMPDIR present" >> "$STAND_IN_RECORD"
else
    echo "$TMPDIR absent" >> "$STAND_IN_RECORD"
fi
exit 1
"""


class TemporaryFolderTest(unittest.TestCase):

    def deep_work(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        work = Path(folder.name)
        while len(str(work)) < 200:
            work = work / "deep_work_folder"
        self.assertGreaterEqual(len(str(work)), 200)
        return Path(folder.name), work

    def test_short_folder_for_a_deep_work_folder(self):
        _, work = self.deep_work()
        work.mkdir(parents=True)
        with run_flow.Run(work) as run:
            temporary = Path(run.environment()["TMPDIR"])
            self.assertLessEqual(len(str(temporary)), 30)
            self.assertTrue(temporary.is_dir())
            self.assertEqual(temporary.parent, Path("/tmp"))
        self.assertFalse(temporary.exists())

    def test_runs_get_folders_of_their_own(self):
        _, work = self.deep_work()
        work.mkdir(parents=True)
        with run_flow.Run(work) as first, run_flow.Run(work) as second:
            self.assertNotEqual(first.environment()["TMPDIR"], second.environment()["TMPDIR"])

    def test_folder_removed_after_an_error(self):
        _, work = self.deep_work()
        work.mkdir(parents=True)
        with self.assertRaises(FlowError):
            with run_flow.Run(work) as run:
                temporary = Path(run.environment()["TMPDIR"])
                (temporary / "yosys-abc-left").mkdir()
                raise FlowError("step failed")
        self.assertFalse(temporary.exists())

    def test_environment_outside_a_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FlowError):
                run_flow.Run(folder).environment()

    def test_failed_synthesis_saw_a_short_folder_and_removed_it(self):
        if not os.environ.get("FLOW_HOME"):
            self.fail("FLOW_HOME is not set; the test needs the OpenROAD flow")
        base, work = self.deep_work()
        stand_in = base / "yosys"
        stand_in.write_text(RECORDING_STAND_IN)
        stand_in.chmod(0o755)
        record = base / "record.txt"

        # TMPDIR outside is as long as the work folder
        environment = {"YOSYS_EXE": str(stand_in), "STAND_IN_RECORD": str(record),
                       "TMPDIR": str(work)}
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment), redirect_stdout(output), redirect_stderr(errors):
            status = run_flow.main(["--work", str(work), "--synth-only", "--bound", "synth=20"])
        self.assertEqual(status, 1)
        self.assertIn("exit status", errors.getvalue())

        lines = record.read_text().split("\n")
        self.assertEqual(len(lines[0].split()), 2, lines)
        folder, state = lines[0].split()
        self.assertEqual(state, "present")
        self.assertLessEqual(len(folder), 30)
        self.assertFalse(Path(folder).exists())


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

class FileTest(unittest.TestCase):

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FlowError):
                run_flow.read_text(Path(folder) / "5_route_drc.rpt")

    def test_garbled_json_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "6_report.json"
            path.write_text(case("final_report.json")[:40])
            with self.assertRaises(FlowError):
                run_flow.read_json(path)


if __name__ == "__main__":
    unittest.main()

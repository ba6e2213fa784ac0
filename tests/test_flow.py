# ============================================================================
# test_flow.py   known answers and bad reports for flow/run_flow.py
# ============================================================================

import json
import sys
import tempfile
import unittest
from pathlib import Path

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

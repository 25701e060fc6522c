import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "tb", "sar"))

import figure  # noqa: E402
import report  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


class FlowReport(unittest.TestCase):
    def figures(self, slow, fast, flow="flow_report.json"):
        return report.report(case(slow), case(fast), case("flow_route.json"), case(flow))

    def test_rows_are_the_flows_own(self):
        figures = self.figures("flow_slow_a.log", "flow_fast_a.log")
        self.assertEqual(figures["setup_slack_ns"], 3.375)
        self.assertEqual(figures["hold_slack_ns"], 0.1125)
        self.assertEqual(figures["route_violations"], 3)

    def test_flows_own_wins_either_way(self):
        # per-corner hold 0.12 against the flow's 0.1125 below it and 0.25 above it
        self.assertEqual(self.figures("flow_slow_a.log", "flow_fast_a.log")["corners_hold_slack_ns"], 0.12)
        figures = self.figures("flow_slow_a.log", "flow_fast_a.log", "flow_report_hold_high.json")
        self.assertEqual(figures["hold_slack_ns"], 0.25)
        self.assertEqual(figures["setup_slack_ns"], -0.5)

    def test_corner_figures_kept(self):
        figures = self.figures("flow_slow_a.log", "flow_fast_a.log")
        self.assertEqual(figures["slow_setup_slack_ns"], 3.5)
        self.assertEqual(figures["slow_hold_slack_ns"], 0.3)
        self.assertEqual(figures["fast_hold_slack_ns"], 0.12)
        self.assertEqual(figures["slow_cmp_code_slack_ns"], 1.4)
        self.assertEqual(figures["fast_cmp_code_slack_ns"], 2.5)

    def test_worst_corner_in_both_orders(self):
        figures = self.figures("flow_slow_a.log", "flow_fast_a.log")
        self.assertEqual(figures["corners_setup_slack_ns"], 3.5)
        self.assertEqual(figures["corners_hold_slack_ns"], 0.12)
        self.assertEqual(figures["corners_cmp_code_slack_ns"], 1.4)
        figures = self.figures("flow_slow_b.log", "flow_fast_b.log")
        self.assertEqual(figures["corners_setup_slack_ns"], -0.25)
        self.assertEqual(figures["corners_hold_slack_ns"], 0.05)
        self.assertEqual(figures["corners_cmp_code_slack_ns"], 0.9)

    def test_log_of_the_wrong_corner_fails(self):
        with self.assertRaises(ValueError):
            self.figures("flow_fast_a.log", "flow_slow_a.log")

    def test_garbled_slack_fails(self):
        with self.assertRaises(ValueError):
            self.figures("flow_slow_garbled.log", "flow_fast_a.log")

    def test_garbled_flow_report_fails(self):
        for name in ("flow_report_garbled.json", "flow_report_truncated.json", "flow_route.json"):
            with self.assertRaises(ValueError):
                self.figures("flow_slow_a.log", "flow_fast_a.log", name)

    def test_missing_files_fail(self):
        with self.assertRaises(ValueError):
            self.figures("flow_slow_a.log", "no_such.log")
        with self.assertRaises(ValueError):
            self.figures("flow_slow_a.log", "flow_fast_a.log", "flow_report_missing.json")
        with self.assertRaises(ValueError):
            self.figures("flow_slow_a.log", "flow_fast_a.log", "no_such.json")
        with self.assertRaises(ValueError):
            report.report(case("flow_slow_a.log"), case("flow_fast_a.log"), case("flow_route_missing.json"),
                          case("flow_report.json"))
        with self.assertRaises(ValueError):
            report.read_route_violations(case("flow_slow_a.log"))


class SarCount(unittest.TestCase):
    def test_count(self):
        self.assertEqual(figure.read_count(case("sar_log_two.log"), "failures"), 2)
        self.assertEqual(figure.read_count(case("sar_log_two.log"), "calibrations"), 587)

    def test_two_lines_fail(self):
        with self.assertRaises(ValueError):
            figure.read_count(case("sar_log_twice.log"), "failures")

    def test_garbled_and_missing_fail(self):
        with self.assertRaises(ValueError):
            figure.read_count(case("sar_log_garbled.log"), "failures")
        with self.assertRaises(ValueError):
            figure.read_count(case("sar_log_two.log"), "reset_unknowns")
        with self.assertRaises(ValueError):
            figure.read_count(case("no_such.log"), "failures")


if __name__ == "__main__":
    unittest.main()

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
    def test_worst_from_either_corner(self):
        figures = report.report(case("flow_slow_a.log"), case("flow_fast_a.log"), case("flow_route.json"))
        self.assertEqual(figures["setup_slack_ns"], 3.5)
        self.assertEqual(figures["hold_slack_ns"], 0.12)
        self.assertEqual(figures["slow_hold_slack_ns"], 0.3)
        self.assertEqual(figures["route_violations"], 3)

    def test_worst_in_the_other_order(self):
        figures = report.report(case("flow_slow_b.log"), case("flow_fast_b.log"), case("flow_route.json"))
        self.assertEqual(figures["setup_slack_ns"], -0.25)
        self.assertEqual(figures["hold_slack_ns"], 0.05)

    def test_log_of_the_wrong_corner_fails(self):
        with self.assertRaises(ValueError):
            report.report(case("flow_fast_a.log"), case("flow_slow_a.log"), case("flow_route.json"))

    def test_garbled_slack_fails(self):
        with self.assertRaises(ValueError):
            report.report(case("flow_slow_garbled.log"), case("flow_fast_a.log"), case("flow_route.json"))

    def test_missing_files_fail(self):
        with self.assertRaises(ValueError):
            report.report(case("flow_slow_a.log"), case("no_such.log"), case("flow_route.json"))
        with self.assertRaises(ValueError):
            report.report(case("flow_slow_a.log"), case("flow_fast_a.log"), case("flow_route_missing.json"))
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

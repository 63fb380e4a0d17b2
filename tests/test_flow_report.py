import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_report", ROOT / "tools" / "flow_report.py")
flow_report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_report)


def timing(slow_setup, slow_hold, fast_setup, fast_hold, order=("slow", "fast")):
    values = {"slow": (slow_setup, slow_hold), "fast": (fast_setup, fast_hold)}
    text = "Startpoint: count[9]$_DFFE_PN0P_\n  0.12   slack (MET)\n"
    for corner in order:
        setup, hold = values[corner]
        text += f"== corner {corner}\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\n"
    return text + "== antenna\n[INFO ANT-0002] Found 0 net violations.\nantenna_violations 3\n"


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 612.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 42.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 7.
"""


class Timing(unittest.TestCase):
    def test_known_answer(self):
        text = timing("72.2500", "0.3100", "85.0000", "0.1200")
        self.assertEqual(flow_report.worst_slack(text), (72.25, 0.12))
        self.assertEqual(flow_report.antenna_violations(text), 3)

    def test_negative_slack_stays_negative(self):
        self.assertEqual(flow_report.worst_slack(timing("-1.5000", "0.2000", "3.0000", "-0.0400")), (-1.5, -0.04))

    def test_worst_of_both_corners_in_both_orders(self):
        for order in (("slow", "fast"), ("fast", "slow")):
            with self.subTest(order=order):
                self.assertEqual(flow_report.worst_slack(timing("4.0", "0.5", "6.0", "0.2", order)), (4.0, 0.2))
                self.assertEqual(flow_report.worst_slack(timing("6.0", "0.2", "4.0", "0.5", order)), (4.0, 0.2))

    def test_missing_corner_fails(self):
        text = timing("4.0", "0.5", "6.0", "0.2").replace("== corner fast", "== corner nokit")
        with self.assertRaises(flow_report.ReportError):
            flow_report.worst_slack(text)

    def test_missing_or_garbled_line_fails(self):
        for broken in (timing("4.0", "0.5", "6.0", "0.2").replace("hold_slack_ns 0.2\n", ""),
                       timing("4.0", "0.5", "INF", "0.2"),
                       timing("4.0", "0.5", "6.0", "0.2") + "== corner slow\nsetup_slack_ns 1.0\nhold_slack_ns 1.0\n"):
            with self.assertRaises(flow_report.ReportError):
                flow_report.worst_slack(broken)

    def test_missing_antenna_section_fails(self):
        text = timing("4.0", "0.5", "6.0", "0.2")
        with self.assertRaises(flow_report.ReportError):
            flow_report.antenna_violations(text[:text.index("== antenna")])


class Routing(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(flow_report.drc_violations(ROUTE_LOG), 7)
        self.assertEqual(flow_report.drc_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n"), 0)

    def test_log_without_count_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.drc_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


if __name__ == "__main__":
    unittest.main()

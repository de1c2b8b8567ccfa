"""ZEBIN flow figures: known answers of scripts/flow_figures.py

The DRC report case is the detailed router's own report of this design stopped after one
iteration (six spacing entries); the timing cases are the tails of OpenSTA logs of flow/sta.tcl.
"""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import flow_figures  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as f:
        return f.read()


class DrcReport(unittest.TestCase):
    def test_counts_six(self):
        self.assertEqual(flow_figures.drc_report_count(case("flow_drc_six.rpt")), 6)

    def test_empty_is_zero(self):
        self.assertEqual(flow_figures.drc_report_count(""), 0)

    def test_garbled_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.drc_report_count(case("flow_drc_garbled.rpt"))

    def test_cut_entry_fails(self):
        text = "violation type: Metal Spacing\n\tsrcs: net:a net:b\n"
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.drc_report_count(text)


class RouteMetrics(unittest.TestCase):
    def test_final_count_not_an_iteration(self):
        self.assertEqual(flow_figures.route_metric_count(case("flow_route_six.json")), 6)
        self.assertEqual(flow_figures.route_metric_count(case("flow_route_clean.json")), 0)

    def test_missing_key_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.route_metric_count('{"detailedroute__route__drc_errors__iter:0": 3}')

    def test_garbled_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.route_metric_count('{"detailedroute__route__drc_errors": 0')
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.route_metric_count('{"detailedroute__route__drc_errors": "0"}')


class WorstSlack(unittest.TestCase):
    def test_setup_worst(self):
        self.assertAlmostEqual(flow_figures.worst_slack(case("flow_sta_setup_worst.log")), 0.250)

    def test_hold_worst_keeps_sign(self):
        self.assertAlmostEqual(flow_figures.worst_slack(case("flow_sta_hold_worst.log")), -0.113)

    def test_either_order(self):
        a = "worst slack max 2.5\nworst slack min 1.25\n"
        b = "worst slack max 1.25\nworst slack min 2.5\n"
        self.assertAlmostEqual(flow_figures.worst_slack(a), 1.25)
        self.assertAlmostEqual(flow_figures.worst_slack(b), 1.25)

    def test_unconstrained_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.worst_slack(case("flow_sta_inf.log"))

    def test_missing_hold_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.worst_slack(case("flow_sta_no_hold.log"))

    def test_garbled_number_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.worst_slack("worst slack max 1.2.3\nworst slack min 0.4\n")

    def test_twice_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.worst_slack("worst slack max 1\nworst slack min 0.4\nworst slack max 2\n")


class WholeRun(unittest.TestCase):
    """The script on a run folder laid out as the flow leaves it."""

    def setUp(self):
        self.out = tempfile.mkdtemp()
        run = os.path.join("ihp-sg13g2", "zebin_ctrl", "base")
        os.makedirs(os.path.join(self.out, "logs", run))
        os.makedirs(os.path.join(self.out, "reports", run))
        shutil.copy(os.path.join(CASES, "flow_route_six.json"),
                    os.path.join(self.out, "logs", run, "5_2_route.json"))
        shutil.copy(os.path.join(CASES, "flow_drc_six.rpt"),
                    os.path.join(self.out, "reports", run, "5_route_drc.rpt"))
        shutil.copy(os.path.join(CASES, "flow_sta_hold_worst.log"),
                    os.path.join(self.out, "sta_slow.log"))
        shutil.copy(os.path.join(CASES, "flow_sta_setup_worst.log"),
                    os.path.join(self.out, "sta_fast.log"))
        self.rpt = os.path.join(self.out, "reports", run, "5_route_drc.rpt")

    def tearDown(self):
        shutil.rmtree(self.out)

    def run_script(self):
        return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "flow_figures.py"),
                               self.out], capture_output=True, text=True)

    def test_prints_figures(self):
        r = self.run_script()
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(r.stdout.splitlines(),
                         ["violations = 6", "slack_slow_ns = -0.113", "slack_fast_ns = 0.25"])

    def test_counts_disagree_fails(self):
        with open(self.rpt, "w", encoding="utf-8"):
            pass
        r = self.run_script()
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("violations =", r.stdout)

    def test_missing_timing_fails(self):
        os.remove(os.path.join(self.out, "sta_fast.log"))
        r = self.run_script()
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("slack_fast_ns", r.stdout)


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_flow_figures.py    Unit tests of the flow's figure reader
# ----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "flow_figures.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow_figures")
GOOD = os.path.join(CASES, "good")


class FlowFiguresTest(unittest.TestCase):

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.logs = os.path.join(self.work.name, "logs")
        shutil.copytree(GOOD, self.logs)

    def tearDown(self):
        self.work.cleanup()

    def run_reader(self, corners=("slow", "fast")):
        command = [sys.executable, SCRIPT, "--logs", self.logs, "--corners", *corners]
        return subprocess.run(command, capture_output=True, text=True)

    def edit_json(self, name, edit):
        path = os.path.join(self.logs, name)
        with open(path, encoding="utf-8") as handle:
            metrics = json.load(handle)
        edit(metrics)
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(metrics, handle)

    def set_slacks(self, setup, hold):
        def edit(metrics):
            metrics["finish__timing__setup__ws"] = setup
            metrics["finish__timing__hold__ws"] = hold
        self.edit_json("6_report.json", edit)

    def figures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        values = {}
        for line in result.stdout.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                values[name] = value
        return values

    def assert_fails(self, result, text):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(text, result.stderr)
        self.assertNotIn(" = ", result.stdout)

    # ------------------------------------------------------------------------
    # Known answers
    # ------------------------------------------------------------------------
    def test_good_run(self):
        values = self.figures(self.run_reader())
        self.assertEqual(values, {"worst_slack_ns": "0.3564", "route_violations": "0"})

    def test_setup_worse(self):
        self.set_slacks(-0.25, 0.5)
        self.assertEqual(self.figures(self.run_reader())["worst_slack_ns"], "-0.2500")

    def test_hold_worse(self):
        self.set_slacks(0.5, -0.25)
        self.assertEqual(self.figures(self.run_reader())["worst_slack_ns"], "-0.2500")

    def test_route_violations(self):
        def edit(metrics):
            metrics["detailedroute__route__drc_errors"] = 3
        self.edit_json("5_2_route.json", edit)
        self.assertEqual(self.figures(self.run_reader())["route_violations"], "3")

    # ------------------------------------------------------------------------
    # Rejected inputs
    # ------------------------------------------------------------------------
    def test_fast_corner_not_timed(self):
        path = os.path.join(self.logs, "6_report.log")
        with open(path, encoding="utf-8") as handle:
            lines = [line for line in handle if "-corner fast" not in line]
        with open(path, "w", encoding="utf-8") as handle:
            handle.writelines(lines)
        self.assert_fails(self.run_reader(), "corner fast")

    def test_missing_report(self):
        os.remove(os.path.join(self.logs, "5_2_route.json"))
        self.assert_fails(self.run_reader(), "5_2_route.json")

    def test_garbled_report(self):
        shutil.copy(os.path.join(CASES, "garbled.json"), os.path.join(self.logs, "6_report.json"))
        self.assert_fails(self.run_reader(), "not valid JSON")

    def test_missing_slack(self):
        self.edit_json("6_report.json", lambda metrics: metrics.pop("finish__timing__hold__ws"))
        self.assert_fails(self.run_reader(), "no finish__timing__hold__ws")

    def test_slack_not_a_number(self):
        self.set_slacks("N/A", 0.5)
        self.assert_fails(self.run_reader(), "not a number")

    def test_unconstrained_slack(self):
        self.set_slacks(0.5, 1e30)
        self.assert_fails(self.run_reader(), "unconstrained")

    def test_count_not_whole(self):
        def edit(metrics):
            metrics["detailedroute__route__drc_errors"] = 1.5
        self.edit_json("5_2_route.json", edit)
        self.assert_fails(self.run_reader(), "not a count")


if __name__ == "__main__":
    unittest.main()

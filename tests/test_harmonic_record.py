# ----------------------------------------------------------------------------
# test_harmonic_record.py    Unit tests of the harmonic network record
# ----------------------------------------------------------------------------

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import harmonic_record  # noqa: E402
from crossings import CrossingError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "harmonic_record")


def row_of(text, first):
    for line in text.splitlines():
        if line.startswith(first):
            return line[len(first):].split()
    raise AssertionError("no row for %s" % first)


class RecordTest(unittest.TestCase):

    def record(self, corners, before="before.toml"):
        return harmonic_record.record_text("config.toml", "runs", before, corners, CASES)

    def test_network_figures_with_their_capacitor_corner(self):
        text, failures = self.record(["tt", "ss_hot"])
        self.assertEqual(failures, [])
        self.assertEqual(row_of(text, "tt ")[:6], ["nominal", "33.0", "11.7", "0.74", "-32.3", "-11.0"])
        self.assertEqual(row_of(text, "ss_hot ")[:3], ["high", "20.5", "11.8"])

    def test_rejection_under_the_aim_is_named(self):
        text, _ = self.record(["tt", "ss_hot"])
        self.assertIn("second-harmonic rejection at ss_hot: 20.5 dB", text)
        self.assertNotIn("second-harmonic rejection at tt", text)

    def test_before_and_after_with_the_sign_of_each_change(self):
        text, _ = self.record(["tt"])
        self.assertEqual(row_of(text, "S21 (dB)"), ["22.50", "21.00", "-1.50"])
        self.assertEqual(row_of(text, "Second harmonic at 8 dBm (dBc)"), ["-12.0", "-43.6", "-31.6"])
        self.assertEqual(row_of(text, "Supply current at 8 dBm (mA)"), ["25.00", "26.00", "+1.00"])

    def test_cost_over_the_limit_is_named(self):
        text, _ = self.record(["tt"])
        self.assertIn("the network costs 1.50 dB of S21 at tt", text)
        self.assertIn("the network costs 1.40 dB of the 1-dB point at tt", text)

    def test_a_failed_run_is_recorded(self):
        text, failures = self.record(["ff_cold", "tt"])
        self.assertEqual(row_of(text, "ff_cold ")[:2], ["low", "FAILED"])
        self.assertEqual(len(failures), 1)
        self.assertIn("could not find a valid modelname", failures[0])

    def test_previous_figures_must_be_complete(self):
        with self.assertRaises(CrossingError):
            self.record(["tt"], before="nofigure.toml")

    def test_missing_previous_file_fails(self):
        with self.assertRaises(CrossingError):
            self.record(["tt"], before="absent.toml")

    def test_unknown_corner_fails(self):
        with self.assertRaises(CrossingError):
            self.record(["unlisted"])


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_model_record.py    Unit tests of the model against transistors record
# ----------------------------------------------------------------------------

import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_record  # noqa: E402
from crossings import CrossingError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model_record")


def row_of(text, corner):
    for line in text.splitlines():
        if line.split()[:1] == [corner]:
            return line.split()
    raise AssertionError("no row for %s" % corner)


class RecordTest(unittest.TestCase):

    def record(self, corners, config="config.toml"):
        return model_record.record_text(config, "runs", corners, CASES)

    def test_figures_and_the_sign_of_the_difference(self):
        text, failures = self.record(["tt", "ss_hot"])
        self.assertEqual(failures, [])
        self.assertIn("at revision ", text.splitlines()[0])
        self.assertEqual(row_of(text, "tt")[1:4], ["7.50", "12.86", "-5.36"])
        self.assertEqual(row_of(text, "ss_hot")[1:4], ["7.60", "7.90", "-0.30"])

    def test_misses_are_named_at_their_own_corners(self):
        text, _ = self.record(["tt", "ss_hot"])
        self.assertIn("compression at ss_hot: MISS, 7.60 dBm", text)
        self.assertNotIn("compression at tt", text)
        self.assertIn("model_s21 at ss_hot: MISS, 1.300 dB", text)
        self.assertIn("p1db_transistors at ss_hot: MISS, 7.90 dBm", text)
        self.assertIn("model_p1db_error at tt: MISS, 5.36 dB", text)
        self.assertNotIn("model_p1db_error at ss_hot", text)

    def test_a_failed_model_run_is_recorded(self):
        text, failures = self.record(["ff_cold", "tt"])
        self.assertEqual(row_of(text, "ff_cold")[1:4], ["FAILED", "-", "-"])
        self.assertEqual(len(failures), 1)
        self.assertIn("Rapp curve misses", failures[0])

    def test_a_model_run_without_the_transistor_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = os.path.join(folder, "runs")
            shutil.copytree(os.path.join(CASES, "runs"), runs)
            with open(os.path.join(runs, "model.tt.log"), "w") as handle:
                handle.write("model tt: ocp1db_dbm=7.5, p1db_error_db=5.36, s21_error_db=0.2, "
                             "s21_mute_db=-27.9, fit_driver_rms_db=0.02\n")
            for name in ("config.toml", "norow.toml"):
                shutil.copy(os.path.join(CASES, name), folder)
            _, failures = model_record.record_text("config.toml", "runs", ["tt"], folder)
            self.assertEqual(len(failures), 1)
            self.assertIn("p1db_transistors_dbm", failures[0])

    def test_a_corner_not_in_the_configuration_fails(self):
        with self.assertRaises(CrossingError):
            self.record(["ss_cold"])

    def test_a_config_without_the_row_fails(self):
        with self.assertRaises(CrossingError):
            self.record(["tt"], "norow.toml")


if __name__ == "__main__":
    unittest.main()

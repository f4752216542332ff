# ----------------------------------------------------------------------------
# test_plots.py    Unit tests of the plot script's helpers
# ----------------------------------------------------------------------------

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import plots  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "plots")


class PowerCurveTest(unittest.TestCase):

    def test_gain_current_and_pae(self):
        # 10 dBm out from 0.1 mW in at 20 mA and 1.8 V: PAE = 9.9 / 36
        curves = plots.power_curves([-10.0], [10.0], [1e-4], [0.02], 1.8)
        self.assertAlmostEqual(curves["gain_db"][0], 20.0, places=9)
        self.assertAlmostEqual(curves["idd_ma"][0], 20.0, places=9)
        self.assertAlmostEqual(curves["pae_pct"][0], 27.5, places=9)

    def test_uneven_columns_fail(self):
        with self.assertRaises(plots.PlotError):
            plots.power_curves([-10.0, -5.0], [10.0], [1e-4], [0.02], 1.8)


class InputTest(unittest.TestCase):

    def test_corner_supply(self):
        self.assertAlmostEqual(plots.corner_vdd("signoff/step_pa.toml", "ss_hot"), 1.62)
        self.assertAlmostEqual(plots.corner_vdd("signoff/step_pa.toml", "tt"), 1.8)

    def test_unknown_corner_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.corner_vdd("signoff/step_pa.toml", "nocorner")

    def test_model_file(self):
        curves = plots.model_curves(os.path.join(CASES, "model_sweep.dat"))
        self.assertEqual(list(curves["pin_dbm"]), [-20.0, -10.0])
        self.assertAlmostEqual(curves["pae_pct"][1], 35.0)

    def test_model_file_faults(self):
        for name in ("model_no_pae.dat", "model_falling.dat", "missing.dat"):
            with self.assertRaises((plots.PlotError, plots.measure.MeasureError), msg=name):
                plots.model_curves(os.path.join(CASES, name))


if __name__ == "__main__":
    unittest.main()

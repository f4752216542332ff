# ----------------------------------------------------------------------------
# test_model_fit.py    Unit tests of the model's fit and its Icarus run
# ----------------------------------------------------------------------------

import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model_fit")


def dbm(amplitude):
    return 10.0 * math.log10(amplitude ** 2 / 100.0 / 1e-3)


def rapp_1db_output(vsat, p):
    """Output amplitude at 1 dB of compression of one Rapp curve."""
    compression = 10.0 ** (-1.0 / 20.0)
    knee = (compression ** (-2.0 * p) - 1.0) ** (1.0 / (2.0 * p))
    return compression * knee * vsat


# ============================================================================
# Rapp curve and its fit
# ============================================================================

class RappTest(unittest.TestCase):

    def test_curve_at_the_knee(self):
        # At g x = vsat the output is vsat / 2^(1/2p)
        self.assertAlmostEqual(float(model_fit.rapp(0.25, 4.0, 1.0, 2.0)), 2 ** -0.25, places=9)
        self.assertAlmostEqual(float(model_fit.rapp(1e-6, 4.0, 1.0, 2.0)), 4e-6, places=12)

    def test_fit_recovers_a_known_curve(self):
        drive = np.array([0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45])
        output = model_fit.rapp(drive, 5.0, 1.3, 2.5)
        vsat, p, rms = model_fit.fit_rapp(drive, output, 5.0)
        self.assertAlmostEqual(vsat, 1.3, delta=0.01)
        self.assertAlmostEqual(p, 2.5, delta=0.03)
        self.assertLess(rms, 0.01)

    def test_fit_tells_a_doubled_saturation(self):
        drive = np.array([0.04, 0.1, 0.2, 0.3, 0.4, 0.6, 0.9])
        output = model_fit.rapp(drive, 5.0, 2.6, 2.5)
        vsat, _, _ = model_fit.fit_rapp(drive, output, 5.0)
        self.assertAlmostEqual(vsat, 2.6, delta=0.02)

    def test_fit_fails_on_an_uncompressed_sweep(self):
        drive = np.array([0.001, 0.002, 0.004, 0.008, 0.016])
        with self.assertRaisesRegex(model_fit.FitError, "compresses only"):
            model_fit.fit_rapp(drive, model_fit.rapp(drive, 5.0, 1.3, 2.5), 5.0)

    def test_fit_fails_on_a_wrong_shape(self):
        # A gain that rises again after compressing is no Rapp curve
        drive = np.array([0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5])
        output = 5.0 * drive * np.array([1.0, 1.0, 0.5, 0.9, 0.5, 0.9, 0.5])
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_rapp(drive, output, 5.0)

    def test_fit_fails_on_garbled_points(self):
        drive = np.array([0.02, 0.05, 0.1, 0.2, 0.3])
        output = model_fit.rapp(drive, 5.0, 1.3, 2.5)
        for bad_drive, bad_output in ((drive[:3], output[:3]),
                                      (drive, np.append(output[:-1], np.nan)),
                                      (drive, -output),
                                      (drive, output[:4])):
            with self.assertRaises(model_fit.FitError):
                model_fit.fit_rapp(bad_drive, bad_output, 5.0)


# ============================================================================
# Supply current and wake-up
# ============================================================================

class CurrentTest(unittest.TestCase):

    def test_known_terms(self):
        amplitude = np.array([0.05, 0.2, 0.5, 0.8, 1.1, 1.4])
        current = 0.010 + 0.004 * amplitude + 0.009 * amplitude ** 2
        terms = model_fit.fit_current(amplitude, current)
        for found, wanted in zip(terms, (0.010, 0.004, 0.009)):
            self.assertAlmostEqual(found, wanted, places=9)

    def test_too_few_points_fail(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_current([0.1, 0.2], [0.01, 0.02])


class WakeTest(unittest.TestCase):

    def envelope(self, delay, tau, final=2e-3, edge=100e-9):
        time = np.linspace(0.0, 800e-9, 8001)
        since = np.clip(time - edge - delay, 0.0, None)
        return time, final * (1.0 - np.exp(-since / tau))

    def test_known_delay_and_time_constant(self):
        time, current = self.envelope(30e-9, 40e-9)
        delay, tau, final = model_fit.wake_envelope(time, current, 100e-9)
        self.assertAlmostEqual(delay * 1e9, 30.0, delta=0.3)
        self.assertAlmostEqual(tau * 1e9, 40.0, delta=0.3)
        self.assertAlmostEqual(final, 2e-3, delta=1e-6)

    def test_delay_and_time_constant_are_not_swapped(self):
        time, current = self.envelope(40e-9, 10e-9)
        delay, tau, _ = model_fit.wake_envelope(time, current, 100e-9)
        self.assertAlmostEqual(delay * 1e9, 40.0, delta=0.3)
        self.assertAlmostEqual(tau * 1e9, 10.0, delta=0.3)

    def test_a_current_that_never_rises_fails(self):
        time = np.linspace(0.0, 800e-9, 801)
        with self.assertRaises(model_fit.FitError):
            model_fit.wake_envelope(time, np.zeros_like(time), 100e-9)
        with self.assertRaises(model_fit.FitError):
            model_fit.wake_envelope(time, 1e-3 * np.ones_like(time), 900e-9)


# ============================================================================
# Comparison and parameter file
# ============================================================================

class CompareTest(unittest.TestCase):

    def test_worst_code_in_both_orders(self):
        whole = {code: 10.0 + code for code in range(1, 8)}
        model = dict(whole)
        model[2] += 0.3
        model[6] -= 0.7
        self.assertAlmostEqual(model_fit.s21_error(model, whole), 0.7)
        self.assertAlmostEqual(model_fit.s21_error(whole, model), 0.7)
        model[6] = whole[6] + 0.1
        self.assertAlmostEqual(model_fit.s21_error(model, whole), 0.3)

    def test_missing_code_fails(self):
        whole = {code: 10.0 for code in range(1, 8)}
        model = {code: 10.0 for code in range(1, 7)}
        with self.assertRaises(model_fit.FitError):
            model_fit.s21_error(model, whole)

    def test_figure_lines(self):
        figures = model_fit.read_figures("noise\nocp1db_dbm = 9.5\ns21_code1_db = -1e-3\n")
        self.assertEqual(figures, {"ocp1db_dbm": 9.5, "s21_code1_db": -0.001})
        with self.assertRaises(model_fit.FitError):
            model_fit.read_figures("ocp1db_dbm = nine\n")

    def test_parameter_file_needs_every_finite_value(self):
        parameters = {name: 1.0 for name in model_fit.PARAMETERS}
        text = model_fit.parameter_text(parameters, "a test")
        self.assertEqual(text.count("parameter real"), len(model_fit.PARAMETERS))
        self.assertFalse(text.rstrip().endswith(","))
        del parameters["P_PS"]
        with self.assertRaises(model_fit.FitError):
            model_fit.parameter_text(parameters, "a test")
        parameters["P_PS"] = float("nan")
        with self.assertRaises(model_fit.FitError):
            model_fit.parameter_text(parameters, "a test")

    def test_missing_block_data_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_fit.MeasureError):
                model_fit.whole_s21(folder)
            shutil.copy(os.path.join(CASES, "garbled.dat"),
                        os.path.join(folder, "power_ac.dat"))
            with self.assertRaises(model_fit.MeasureError):
                model_fit.power_parameters(folder)


# ============================================================================
# Model in Icarus
# ============================================================================

class ModelRunTest(unittest.TestCase):
    """The model's cascade against a closed-form 1-dB point.

    With a driver that stays linear far beyond the sweep, the model's 1-dB
    point is that of the power stage's Rapp curve alone.
    """

    def run_case(self, vsat_ps, p_ps):
        parameters = {name: 1.0 for name in model_fit.PARAMETERS}
        parameters.update(VDD_FIT=1.8, VSAT_DRV=1e3, P_DRV=2.0, G_PS=4.0,
                          VSAT_PS=vsat_ps, P_PS=p_ps, T_DRV_NS=10.0, TAU_DRV_NS=20.0,
                          T_PS_NS=10.0, TAU_PS_NS=20.0)
        for units in range(1, 7):
            parameters["G_DRV_M%d" % units] = 0.5 * units
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "step_pa_model_params.svh"), "w") as handle:
                handle.write(model_fit.parameter_text(parameters, "a test"))
            return model_fit.run_model(folder)

    def test_one_db_point_and_mode_gains(self):
        figures = self.run_case(1.2, 2.0)
        self.assertAlmostEqual(figures["ocp1db_dbm"], dbm(rapp_1db_output(1.2, 2.0)), delta=0.02)
        self.assertAlmostEqual(figures["s21_code7_db"], 20 * math.log10(3.0 * 4.0), delta=0.01)
        self.assertAlmostEqual(figures["s21_code1_db"], 20 * math.log10(0.5 * 4.0), delta=0.01)
        self.assertAlmostEqual(figures["s21_code3_db"], figures["s21_code4_db"], places=6)

    def test_doubled_saturation_moves_the_point_by_6_db(self):
        low = self.run_case(1.0, 3.0)["ocp1db_dbm"]
        high = self.run_case(2.0, 3.0)["ocp1db_dbm"]
        self.assertAlmostEqual(high - low, 20 * math.log10(2.0), delta=0.03)


if __name__ == "__main__":
    unittest.main()

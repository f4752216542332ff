# ----------------------------------------------------------------------------
# test_model_fit.py    Unit tests of the model's fit and its Icarus run
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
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

    def test_held_constant(self):
        # A curve that rises steeply from its idle value: the held constant
        # comes back as given, and the other terms fit the points
        amplitude = np.array([0.2, 0.5, 0.8, 1.1, 1.4])
        current = 0.011 + 0.002 * amplitude + 0.010 * amplitude ** 2
        terms = model_fit.fit_current(amplitude, current, constant=0.011)
        for found, wanted in zip(terms, (0.011, 0.002, 0.010)):
            self.assertAlmostEqual(found, wanted, places=9)
        # A different held constant is kept, not refitted
        terms = model_fit.fit_current(amplitude, current, constant=0.010)
        self.assertEqual(terms[0], 0.010)
        self.assertNotAlmostEqual(terms[1], 0.002, places=4)

    def test_held_constant_needs_two_points(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_current([0.1], [0.01], constant=0.01)
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_current([0.1, 0.2], [0.01, 0.02], constant=float("nan"))

    def test_too_few_points_fail(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_current([0.1, 0.2], [0.01, 0.02])
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_current([0.0, 0.1, 0.2], [0.01, float("nan"), 0.02])


# ============================================================================
# Power stage table and fixed load
# ============================================================================

class PowerTableTest(unittest.TestCase):

    def sweep(self):
        drive = np.linspace(0.05, 1.45, model_fit.TABLE_POINTS)
        gain = 4.0 / (1.0 + (drive / 0.6) ** 4) ** 0.25
        return drive, gain * drive

    def test_gains_are_output_over_drive(self):
        drive, output = self.sweep()
        points, gains = model_fit.power_table(drive, output, 4.0)
        self.assertEqual(points, list(drive))
        self.assertAlmostEqual(gains[0], 4.0 / (1.0 + (0.05 / 0.6) ** 4) ** 0.25, places=9)
        self.assertAlmostEqual(gains[-1], output[-1] / 1.45, places=9)
        parameters = model_fit.table_parameters(points, gains)
        self.assertEqual(parameters["PS_POINTS"], model_fit.TABLE_POINTS)
        self.assertEqual(parameters["PS_GAIN_%d" % model_fit.TABLE_POINTS], gains[-1])
        self.assertEqual(parameters["PS_DRIVE_1"], 0.05)

    def test_a_sweep_short_of_3_db_fails(self):
        drive, output = self.sweep()
        with self.assertRaisesRegex(model_fit.FitError, "compresses only"):
            model_fit.power_table(drive / 4.0, model_fit.rapp(drive / 4.0, 4.0, 2.4, 2.0), 4.0)

    def test_garbled_sweeps_fail(self):
        drive, output = self.sweep()
        falling = drive.copy()
        falling[[5, 6]] = falling[[6, 5]]
        for bad_drive, bad_output in ((falling, output),
                                      (drive[:-1], output[:-1]),
                                      (drive, np.append(output[:-1], np.nan)),
                                      (drive, -output)):
            with self.assertRaises(model_fit.FitError):
                model_fit.power_table(bad_drive, bad_output, 4.0)


class FixedLoadTest(unittest.TestCase):

    def test_known_impedance(self):
        resistance, capacitance = model_fit.fixed_load(complex(2.5, -42.8))
        self.assertAlmostEqual(resistance, 2.5, places=12)
        self.assertAlmostEqual(capacitance * 1e12, 1e12 / (2 * math.pi * 2.44e9 * 42.8), places=9)
        self.assertAlmostEqual(capacitance * 1e12, 1.524, delta=0.001)
        _, half = model_fit.fixed_load(complex(2.5, -85.6))
        self.assertAlmostEqual(capacitance / half, 2.0, places=9)

    def test_loads_that_are_not_a_gate_fail(self):
        for impedance in (complex(2.5, 42.8), complex(-2.5, -42.8), complex(0.0, -42.8),
                          complex(2.5, 0.0), complex(float("nan"), -42.8)):
            with self.assertRaises(model_fit.FitError):
                model_fit.fixed_load(impedance)

    def test_load_reaches_the_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "block.sp")
            with open(deck, "w") as handle:
                handle.write("* block.sp    test deck\nRgate p pl {load_r}\n.end\n")
            copy = os.path.join(folder, "run.sp")
            model_fit.prepare_deck(deck, "/h.spice", "/n.spice", copy, "/pdk",
                                   {"load_r": 2.5, "load_c": 1.524e-12})
            with open(copy) as handle:
                lines = handle.read().splitlines()
            self.assertEqual(lines[:5], ["* block.sp    test deck", ".include /h.spice",
                                         ".include /n.spice", ".param load_r=2.5",
                                         ".param load_c=1.524e-12"])
            with self.assertRaises(model_fit.FitError):
                model_fit.prepare_deck(deck, "/h.spice", "/n.spice", copy, "/pdk",
                                       {"load_r": float("inf")})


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

    def test_p1db_error_in_both_orders(self):
        self.assertAlmostEqual(model_fit.p1db_error(12.07, 11.52), 0.55, places=9)
        self.assertAlmostEqual(model_fit.p1db_error(11.52, 12.07), 0.55, places=9)
        with self.assertRaises(model_fit.FitError):
            model_fit.p1db_error(float("nan"), 11.52)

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
        self.assertEqual(text.count("parameter "), len(model_fit.PARAMETERS))
        self.assertFalse(text.rstrip().endswith(","))
        self.assertIn("parameter int  PS_POINTS   = 1,", text)
        del parameters["K_PS0"]
        with self.assertRaises(model_fit.FitError):
            model_fit.parameter_text(parameters, "a test")
        parameters["K_PS0"] = float("nan")
        with self.assertRaises(model_fit.FitError):
            model_fit.parameter_text(parameters, "a test")

    def test_missing_block_data_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_fit.MeasureError):
                model_fit.whole_s21(folder)
            with self.assertRaises(model_fit.MeasureError):
                model_fit.current_parameters(folder)
            with self.assertRaises(model_fit.MeasureError):
                model_fit.driver_parameters(folder)
            shutil.copy(os.path.join(CASES, "garbled.dat"),
                        os.path.join(folder, "power_ac.dat"))
            with self.assertRaises(model_fit.MeasureError):
                model_fit.power_parameters(folder)


# ============================================================================
# Model in Icarus
# ============================================================================

# A power stage table with the gain flat at 4 up to 0.5 V of gate drive and
# falling by 2 per volt from there to 1 V, where it ends
TABLE_DRIVE = [0.1, 0.2, 0.3, 0.4, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0]


def table_gain(drive):
    return 4.0 - 2.0 * max(0.0, drive - 0.5)


def model_parameters(drive_scale=1.0):
    """A driver that stays linear far beyond the sweep, and the table above."""
    parameters = {name: 1.0 for name in model_fit.PARAMETERS}
    parameters.update(VDD_FIT=1.8, VSAT_DRV=1e3, P_DRV=2.0, G_PS=4.0, G_DRV_M0=0.001,
                      T_DRV_NS=10.0, TAU_DRV_NS=20.0, T_PS_NS=10.0, TAU_PS_NS=20.0,
                      I_BIAS=1e-4, I_SEG=2e-4, K_PS0=0.01, K_PS1=0.004, K_PS2=0.002,
                      OUT_PS_MAX=2.5)
    for units in range(1, 7):
        parameters["G_DRV_M%d" % units] = 0.5 * units
    for units in range(7):
        parameters["I_DRV_M%d" % units] = 1e-3 * units
    drive = [drive_scale * point for point in TABLE_DRIVE]
    parameters.update(model_fit.table_parameters(drive, [table_gain(point) for point in TABLE_DRIVE]))
    return parameters


def write_parameters(folder, parameters):
    with open(os.path.join(folder, "step_pa_model_params.svh"), "w") as handle:
        handle.write(model_fit.parameter_text(parameters, "a test"))


class ModelRunTest(unittest.TestCase):
    """The model's cascade against a closed-form 1-dB point.

    With the driver linear, the model's 1-dB point lies where the table's
    gain has fallen to 4 times -1 dB.
    """

    def run_case(self, drive_scale):
        with tempfile.TemporaryDirectory() as folder:
            write_parameters(folder, model_parameters(drive_scale))
            return model_fit.run_model(folder)

    def test_one_db_point_and_mode_gains(self):
        figures = self.run_case(1.0)
        gate = 0.5 + (4.0 - 4.0 * 10 ** (-1 / 20)) / 2.0
        self.assertAlmostEqual(figures["gate_p1db_v"], gate, delta=0.002)
        self.assertAlmostEqual(figures["ocp1db_dbm"], dbm(gate * table_gain(gate)), delta=0.02)
        self.assertAlmostEqual(figures["s21_code7_db"], 20 * math.log10(3.0 * 4.0), delta=0.01)
        self.assertAlmostEqual(figures["s21_code1_db"], 20 * math.log10(0.5 * 4.0), delta=0.01)
        self.assertAlmostEqual(figures["s21_code0_db"], 20 * math.log10(0.001 * 4.0), delta=0.01)
        self.assertAlmostEqual(figures["s21_code3_db"], figures["s21_code4_db"], places=6)

    def test_doubled_table_drive_moves_the_point_by_6_db(self):
        low = self.run_case(1.0)["ocp1db_dbm"]
        high = self.run_case(2.0)["ocp1db_dbm"]
        self.assertAlmostEqual(high - low, 20 * math.log10(2.0), delta=0.03)


class ModelProbeTest(unittest.TestCase):
    """Outputs and currents of the model at set inputs, in the top mode with
    a driver gain of 3."""

    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            write_parameters(folder, model_parameters())
            binary = os.path.join(folder, "probe.vvp")
            sources = [os.path.join(ROOT, "model", "step_pa_model.sv"),
                       os.path.join(ROOT, "rtl", "gain_ctrl.sv"),
                       os.path.join(CASES, "model_probe.sv")]
            subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary] + sources,
                           check=True)
            run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True,
                                 check=True)
        cls.figures = model_fit.read_figures(run.stdout)

    def test_table_interpolation(self):
        # Gate drive 0.15 V on the flat part, 0.72 V on the slope
        self.assertAlmostEqual(self.figures["out_a"], 0.15 * 4.0, places=9)
        self.assertAlmostEqual(self.figures["out_b"], 0.72 * 3.56, places=9)

    def test_gain_held_beyond_the_table(self):
        # A falling table carried on would give 2 at 1.5 V and 1 at 2.7 V
        self.assertAlmostEqual(self.figures["out_c"], 1.8 * 3.0, places=9)
        self.assertAlmostEqual(self.figures["out_d"], 2.7 * 3.0, places=9)
        self.assertAlmostEqual(self.figures["out_f"], 15.0 * 3.0, delta=1e-5)

    def test_current_held_beyond_the_sweep(self):
        self.assertAlmostEqual(self.figures["ipa_a"], 0.01 + 0.004 * 0.6 + 0.002 * 0.36,
                               places=12)
        held = 0.01 + 0.004 * 2.5 + 0.002 * 2.5 ** 2
        self.assertAlmostEqual(self.figures["ipa_c"], held, places=12)
        self.assertAlmostEqual(self.figures["ipa_f"], held, places=12)

    def test_every_segment_counts_on_vdd(self):
        for code, segments in ((0, 0), (1, 1), (2, 1), (3, 2), (4, 1), (5, 2), (6, 2), (7, 3)):
            self.assertAlmostEqual(self.figures["ivdd_code%d" % code], 1e-4 + 2e-4 * segments,
                                   places=12)
        self.assertAlmostEqual(self.figures["ivdd_code7"] - self.figures["ivdd_code1"], 4e-4,
                               places=12)

    def test_driver_current_of_each_mode(self):
        for code, mode in ((0, 0), (1, 1), (3, 3), (4, 3), (7, 6)):
            self.assertAlmostEqual(self.figures["idrv_code%d" % code], 1e-3 * mode, places=12)

    def test_code_000_passes_its_feedthrough(self):
        self.assertAlmostEqual(self.figures["out_mute"], 0.01 * 0.001 * 4.0, places=12)


if __name__ == "__main__":
    unittest.main()

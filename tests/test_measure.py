# ----------------------------------------------------------------------------
# test_measure.py    Unit tests of the bench measurements
# ----------------------------------------------------------------------------

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "measure")
F0 = measure.F0


def write_table(folder, name, columns):
    names = list(columns)
    rows = zip(*[columns[key] for key in names])
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join("%.12e" % value for value in row) + "\n")


def sine_record(amplitude, offset=0.0, cycles=20, phase=0.3):
    time = np.linspace(0.0, cycles / F0, 200 * cycles + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * F0 * time + phase)


# ============================================================================
# Two-port figures
# ============================================================================

class TwoPortTest(unittest.TestCase):

    def test_matched_attenuator_mu(self):
        # A matched 6 dB pad: S11 = S22 = 0, S21 = S12 = 0.5, so mu = 1/0.25
        mu = measure.rollett_mu(np.array([0j]), np.array([0.5 + 0j]),
                                np.array([0.5 + 0j]), np.array([0j]))
        self.assertAlmostEqual(float(mu[0]), 4.0, places=9)

    def test_reflective_input_mu(self):
        # Unilateral, S11 = 0.6, S22 = 0.8: mu = (1 - 0.36) / (0.8 * (1 - 0.36))
        mu = measure.rollett_mu(np.array([0.6 + 0j]), np.array([0j]),
                                np.array([3 + 0j]), np.array([0.8 + 0j]))
        self.assertAlmostEqual(float(mu[0]), 1.25, places=9)

    def test_active_output_mu_below_one(self):
        mu = measure.rollett_mu(np.array([0.2 + 0j]), np.array([0j]),
                                np.array([3 + 0j]), np.array([1.1 + 0j]))
        self.assertLess(float(mu[0]), 1.0)

    def test_gain_figures(self):
        s21 = {1: 5.0, 2: 10.0, 3: 13.0, 4: 12.5, 5: 15.0, 6: 17.0, 7: 18.0}
        s11 = {1: -20.0, 2: -9.0, 3: -15.0, 4: -15.0, 5: -15.0, 6: -15.0, 7: -30.0}
        figures = measure.gain_figures(s21, s11)
        self.assertAlmostEqual(figures["s21_top_db"], 18.0)
        self.assertAlmostEqual(figures["span_db"], 13.0)
        # least step: mode 3 (code 4, 12.5 dB) up to mode 4 (15 dB) is 2.5,
        # mode 5 to mode 6 is 1.0
        self.assertAlmostEqual(figures["min_step_db"], 1.0)
        self.assertAlmostEqual(figures["s11_worst_db"], -9.0)

    def test_gain_step_through_either_mode3_code(self):
        # code 3 below code 2 is a falling step whichever order it is found in
        s21 = {1: 5.0, 2: 10.0, 3: 9.0, 4: 12.0, 5: 15.0, 6: 17.0, 7: 19.0}
        self.assertAlmostEqual(measure.gain_figures(s21, dict.fromkeys(s21, -20.0))["min_step_db"], -1.0)
        s21.update({3: 12.0, 4: 9.0})
        self.assertAlmostEqual(measure.gain_figures(s21, dict.fromkeys(s21, -20.0))["min_step_db"], -1.0)

    def test_gain_missing_code(self):
        with self.assertRaises(measure.MeasureError):
            measure.gain_figures({1: 1.0, 7: 2.0}, {1: -9.0, 7: -9.0})


# ============================================================================
# Waveforms
# ============================================================================

class WaveformTest(unittest.TestCase):

    def test_fundamental_amplitude(self):
        time, value = sine_record(0.8, offset=1.8)
        self.assertAlmostEqual(measure.fundamental(time, value), 0.8, places=3)

    def test_fundamental_ignores_harmonic(self):
        time, value = sine_record(0.5)
        value = value + 0.2 * np.sin(2 * np.pi * 2 * F0 * time)
        self.assertAlmostEqual(measure.fundamental(time, value), 0.5, places=3)

    def test_dbm_of_8dbm_sine(self):
        amplitude = math.sqrt(2 * 50 * 10 ** 0.8 * 1e-3)
        self.assertAlmostEqual(measure.dbm(amplitude), 8.0, places=9)

    def test_settle_rising_step(self):
        time = np.linspace(0, 1e-6, 10001)
        edge, tau = 100e-9, 20e-9
        value = np.where(time < edge, 0.0, 1e-3 * (1 - np.exp(-(time - edge) / tau)))
        # 5% band of a single pole is reached after ln(20) time constants
        self.assertAlmostEqual(measure.settle_time(time, value, edge),
                               tau * math.log(20), delta=0.3e-9)

    def test_settle_overshoot_counts_last_excursion(self):
        time = np.linspace(0, 1e-6, 10001)
        value = np.full_like(time, 1e-3)
        value[(time > 150e-9) & (time < 300e-9)] = 1.2e-3
        self.assertAlmostEqual(measure.settle_time(time, value, 100e-9), 200e-9, delta=0.2e-9)

    def test_settle_fails_unsettled(self):
        time = np.linspace(0, 1e-6, 10001)
        value = 1e-3 * (1 + 0.2 * np.sin(2 * np.pi * 5e6 * time))
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, value, 100e-9)

    def test_settle_fails_on_zero_final(self):
        time = np.linspace(0, 1e-6, 101)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, np.zeros_like(time), 100e-9)

    def test_interpolate_outside_range(self):
        self.assertIsNone(measure.interpolate_at([1, 2], [3, 4], 5))
        self.assertAlmostEqual(measure.interpolate_at([1, 3], [10, 30], 2), 20)
        with self.assertRaises(measure.MeasureError):
            measure.interpolate_at([3, 1], [10, 30], 2)


# ============================================================================
# Device voltages
# ============================================================================

class PeakTest(unittest.TestCase):

    def test_classes_of_code6(self):
        classes = measure.device_classes(6)
        self.assertEqual(classes["drv_cas_off"], [("cg0", "d", "x0")])
        self.assertEqual(len(classes["drv_cas_on"]), 2)

    def test_peaks_pick_the_worst_device(self):
        time = np.linspace(0, 1e-9, 11)
        table = {name: np.zeros_like(time) for name in measure.DRIVE_NETS}
        table["d"] = np.full_like(time, 2.3)
        table["x0"] = np.full_like(time, 0.3)
        table["x1"] = np.full_like(time, 0.9)
        table["x2"] = np.full_like(time, 1.0)
        table["cg0"] = np.full_like(time, 0.5)
        table["cg1"] = table["cg2"] = np.full_like(time, 1.8)
        peaks = measure.class_peaks(table, 6)
        self.assertAlmostEqual(peaks["drv_cas_off_vds"], 2.0)
        self.assertAlmostEqual(peaks["drv_cas_off_vgd"], 1.8)
        self.assertAlmostEqual(peaks["drv_cas_on_vds"], 1.4)
        # the same nets in the other order must give the same worst
        table["x1"], table["x2"] = table["x2"], table["x1"]
        self.assertAlmostEqual(measure.class_peaks(table, 6)["drv_cas_on_vds"], 1.4)


# ============================================================================
# Power sweep
# ============================================================================

def rapp_sweep(levels, gain_db, saturation_dbm, knee):
    """Output power of a Rapp curve, with the exact 1-dB point."""
    gain = 10 ** (gain_db / 20)
    vsat = 10 ** (saturation_dbm / 20)
    vin = 10 ** (np.asarray(levels, dtype=float) / 20)
    vout = gain * vin / (1 + (gain * vin / vsat) ** (2 * knee)) ** (1 / (2 * knee))
    ratio = (10 ** (2 * knee / 20) - 1) ** (1 / (2 * knee))
    p1db = 20 * math.log10(ratio * vsat / 10 ** (1 / 20))
    return list(20 * np.log10(vout)), p1db


class PowerTest(unittest.TestCase):

    def sweep(self):
        levels = [-40, -20, -15, -10, -5, 0]
        pout = [-20.0, 0.0, 5.0, 9.5, 12.0, 13.0]
        pin = [1e-3 * 10 ** (level / 10) for level in levels]
        idd = [0.010, 0.010, 0.012, 0.016, 0.020, 0.022]
        swing = [0.005, 0.05, 0.1, 0.3, 0.5, 0.6]
        return levels, pout, pin, idd, swing

    def test_power_figures(self):
        levels, pout, pin, idd, swing = self.sweep()
        figures = measure.power_figures(levels, pout, pin, idd, 1.8, swing)
        # 8 dBm lies 3/4.5 of the way from 5 to 9.5 dBm
        self.assertAlmostEqual(figures["idd_ma"], 12 + 4 * 3 / 4.5, places=6)
        # gain 20, 20, 19.5, 17: the 19 dB crossing is 0.2 of the way from 9.5 to 12 dBm
        self.assertAlmostEqual(figures["p1db_dbm"], 10.0, places=6)
        # the driver swing is read at the 1-dB point, 0.2 of the way to 12 dBm
        self.assertAlmostEqual(figures["drv_swing_p1db_v"], 0.34, places=6)
        best = max(100 * (1e-3 * 10 ** (out / 10) - p) / (1.8 * i)
                   for out, p, i in zip(pout, pin, idd))
        self.assertAlmostEqual(figures["pae_peak_pct"], best, places=9)

    def test_power_sweep_short_of_8dbm(self):
        levels, pout, pin, idd, swing = self.sweep()
        with self.assertRaises(measure.MeasureError):
            measure.power_figures(levels, [p - 6 for p in pout], pin, idd, 1.8, swing)

    def test_rapp_curve_1db_point(self):
        # A soft knee is already 0.1 dB compressed at -24 dBm, which reads
        # the 1-dB point about 0.5 dB high with the reference taken there.
        levels = [-40] + list(np.arange(-24.0, 0.01, 0.25))
        pout, p1db = rapp_sweep(levels, 20.0, 12.0, 1.0)
        self.assertGreater(20.0 - (pout[1] - levels[1]), 0.1)
        flat = [0.0] * len(levels)
        figures = measure.power_figures(levels, pout, flat, [0.02] * len(levels), 1.8,
                                        flat, s21_db=20.0)
        self.assertAlmostEqual(figures["p1db_dbm"], p1db, delta=0.02)
        self.assertAlmostEqual(figures["gain_ss_db"], 20.0, delta=0.01)
        self.assertLess(figures["ref_error_db"], 0.01)

    def test_reference_too_close_to_compression(self):
        levels = list(np.arange(-24.0, 0.01, 0.25))
        pout, _ = rapp_sweep(levels, 20.0, 12.0, 1.0)
        flat = [0.0] * len(levels)
        with self.assertRaises(measure.MeasureError):
            measure.power_figures(levels, pout, flat, [0.02] * len(levels), 1.8, flat)

    def test_harmonics_of_known_waveform(self):
        time = np.linspace(0.0, 20 / F0, 4001)
        phase = 2 * np.pi * F0 * time
        value = 0.8 + np.sin(phase + 0.3) + 0.01 * np.sin(2 * phase + 1.0) \
            + 0.1 * np.cos(3 * phase)
        levels = measure.harmonics_dbc(time, value)
        self.assertAlmostEqual(levels[2], -40.0, delta=0.05)
        self.assertAlmostEqual(levels[3], -20.0, delta=0.05)

    def test_harmonics_swapped(self):
        time = np.linspace(0.0, 20 / F0, 4001)
        phase = 2 * np.pi * F0 * time
        value = np.sin(phase) + 0.1 * np.sin(2 * phase) + 0.01 * np.sin(3 * phase)
        levels = measure.harmonics_dbc(time, value)
        self.assertAlmostEqual(levels[2], -20.0, delta=0.05)
        self.assertAlmostEqual(levels[3], -40.0, delta=0.05)

    def test_harmonics_read_at_8dbm(self):
        levels, pout, pin, idd, swing = self.sweep()
        harmonics = [{2: -50.0, 3: -60.0}, {2: -45.0, 3: -55.0}, {2: -40.0, 3: -50.0},
                     {2: -31.0, 3: -41.0}, {2: -25.0, 3: -30.0}, {2: -20.0, 3: -28.0}]
        figures = measure.power_figures(levels, pout, pin, idd, 1.8, swing,
                                        harmonics=harmonics)
        # 8 dBm lies 3/4.5 of the way from 5 to 9.5 dBm
        self.assertAlmostEqual(figures["h2_dbc"], -40 + 9 * 3 / 4.5, places=9)
        self.assertAlmostEqual(figures["h3_dbc"], -50 + 9 * 3 / 4.5, places=9)

    def test_harmonics_short_of_8dbm_fail(self):
        levels, pout, pin, idd, swing = self.sweep()
        harmonics = [{2: -40.0, 3: -50.0}] * len(levels)
        with self.assertRaises(measure.MeasureError):
            measure.power_figures(levels, [p - 6 for p in pout], pin, idd, 1.8, swing,
                                  harmonics=harmonics)

    def test_harmonics_missing_level_fail(self):
        levels, pout, pin, idd, swing = self.sweep()
        with self.assertRaises(measure.MeasureError):
            measure.power_figures(levels, pout, pin, idd, 1.8, swing,
                                  harmonics=[{2: -40.0, 3: -50.0}] * (len(levels) - 1))

    def test_reference_error_has_no_sign(self):
        levels, pout, pin, idd, swing = self.sweep()
        high = measure.power_figures(levels, pout, pin, idd, 1.8, swing, s21_db=20.3)
        low = measure.power_figures(levels, pout, pin, idd, 1.8, swing, s21_db=19.7)
        self.assertAlmostEqual(high["ref_error_db"], 0.3, places=9)
        self.assertAlmostEqual(low["ref_error_db"], 0.3, places=9)


# ============================================================================
# Code change
# ============================================================================

CHANGE = measure.CHANGE_EDGE


def change_record(dips=(), ripple=0.0, steps=None, length=200e-9):
    """A 0.5 V carrier scaled by (start, stop, factor) dips, with bias nodes.

    steps gives each bias node's step after the change, in volts.
    """
    time = np.arange(0.0, length, 4e-12)
    envelope = np.full_like(time, 0.5)
    for start, stop, factor in dips:
        envelope[(time >= start) & (time < stop)] *= factor
    carrier = np.sin(2 * np.pi * F0 * time + 0.4)
    steps = steps or {}
    columns = {"time": time, "rf_out": envelope * carrier}
    for node, level in (("en", 1.62), ("vb_ps", 0.83), ("pb_drv", 0.18)):
        late = (time >= CHANGE + 3e-9) & (time < CHANGE + 20e-9)
        columns[node] = level + ripple * carrier + np.where(late, steps.get(node, 0.0), 0.0)
    return columns


def change_figures(columns):
    time = columns["time"]
    start = CHANGE - measure.STEADY_SPAN
    centres, envelope, _ = measure.carrier_cycles(time, columns["rf_out"], start)
    bias = {node: measure.carrier_cycles(time, columns[node], start)[2]
            for node in measure.BIAS_NODES}
    return measure.code_change_figures(centres, envelope, bias, CHANGE)


class CodeChangeTest(unittest.TestCase):

    def test_quarter_amplitude_dip(self):
        # a quarter of the amplitude is 12.04 dB down, for 10 ns
        figures = change_figures(change_record([(CHANGE + 2e-9, CHANGE + 12e-9, 0.25)]))
        self.assertAlmostEqual(figures["dip_db"], 20 * math.log10(4), delta=0.05)
        self.assertAlmostEqual(figures["below_1db_ns"], 10.0, delta=0.45)
        self.assertAlmostEqual(figures["steady_dbm"], measure.dbm(0.5), delta=0.01)
        self.assertAlmostEqual(figures["rise_db"], 0.0, delta=0.01)

    def test_shallow_dip_is_not_below_1db(self):
        figures = change_figures(change_record([(CHANGE + 2e-9, CHANGE + 12e-9, 0.95)]))
        self.assertAlmostEqual(figures["dip_db"], -20 * math.log10(0.95), delta=0.01)
        self.assertEqual(figures["below_1db_ns"], 0.0)

    def test_rise_is_not_a_dip(self):
        figures = change_figures(change_record([(CHANGE + 2e-9, CHANGE + 4e-9, 2.0)]))
        self.assertAlmostEqual(figures["rise_db"], 20 * math.log10(2), delta=0.05)
        self.assertLess(figures["dip_db"], 0.01)

    def test_deepest_of_two_dips_in_both_orders(self):
        first = (CHANGE + 2e-9, CHANGE + 4e-9, 0.5)
        second = (CHANGE + 10e-9, CHANGE + 12e-9, 0.1)
        for dips in ((first, second), ((first[0], first[1], 0.1), (second[0], second[1], 0.5))):
            figures = change_figures(change_record(dips))
            self.assertAlmostEqual(figures["dip_db"], 20.0, delta=0.05)
            # below 1 dB from the first dip's start to the second one's end
            self.assertAlmostEqual(figures["below_1db_ns"], 10.0, delta=0.45)

    def test_dip_before_the_change_fails(self):
        with self.assertRaises(measure.MeasureError):
            change_figures(change_record([(CHANGE - 12e-9, CHANGE - 2e-9, 0.5)]))

    def test_dip_across_the_change(self):
        # only the part from the change on counts
        figures = change_figures(change_record([(CHANGE, CHANGE + 5e-9, 0.5)]))
        self.assertAlmostEqual(figures["dip_db"], 20 * math.log10(2), delta=0.05)
        self.assertAlmostEqual(figures["below_1db_ns"], 5.0, delta=0.45)

    def test_dip_open_at_the_end_fails(self):
        with self.assertRaises(measure.MeasureError):
            change_figures(change_record([(CHANGE + 2e-9, 1.0, 0.5)]))

    def test_bias_movement_in_both_orders(self):
        figures = change_figures(change_record(steps={"vb_ps": -0.02, "pb_drv": 0.06}))
        self.assertAlmostEqual(figures["vb_ps_move_mv"], 20.0, delta=0.1)
        self.assertAlmostEqual(figures["pb_drv_move_mv"], 60.0, delta=0.1)
        self.assertAlmostEqual(figures["bias_move_mv"], 60.0, delta=0.1)
        figures = change_figures(change_record(steps={"vb_ps": 0.06, "pb_drv": -0.02}))
        self.assertAlmostEqual(figures["bias_move_mv"], 60.0, delta=0.1)
        self.assertAlmostEqual(figures["en_move_mv"], 0.0, delta=0.01)

    def test_carrier_ripple_is_not_bias_movement(self):
        figures = change_figures(change_record(ripple=0.05))
        self.assertLess(figures["bias_move_mv"], 0.05)


# ============================================================================
# Files
# ============================================================================

class FileTest(unittest.TestCase):

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.work.cleanup()

    def run_main(self, bench):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = measure.main([bench, "--dir", self.work.name])
        return status, out.getvalue(), err.getvalue()

    def write_gain(self):
        for code in [0] + list(measure.CODES):
            gain = 10 ** ((4 + 2 * code) / 20) if code else 10 ** (-55 / 20)
            write_table(self.work.name, "gain_code%d.dat" % code,
                        {"frequency": [F0], "s21r": [gain], "s21i": [0.0],
                         "s11r": [0.1], "s11i": [0.0]})

    def test_gain_bench_prints_figures(self):
        self.write_gain()
        status, out, _ = self.run_main("gain")
        self.assertEqual(status, 0)
        self.assertIn("s21_top_db = 18\n", out)
        self.assertIn("span_db = 12\n", out)
        # codes 3 and 4 are equal, so the least step is mode 2 to mode 3
        self.assertIn("min_step_db = 2\n", out)
        self.assertIn("s21_mute_db = -55\n", out)

    def test_gain_without_mute_code_fails(self):
        self.write_gain()
        os.remove(os.path.join(self.work.name, "gain_code0.dat"))
        status, out, err = self.run_main("gain")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("gain_code0.dat", err)

    def test_missing_file_fails(self):
        self.write_gain()
        os.remove(os.path.join(self.work.name, "gain_code5.dat"))
        status, out, err = self.run_main("gain")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("missing data file", err)

    def test_garbled_file_fails(self):
        self.write_gain()
        with open(os.path.join(CASES, "garbled.dat")) as source:
            text = source.read()
        with open(os.path.join(self.work.name, "gain_code3.dat"), "w") as target:
            target.write(text)
        status, out, err = self.run_main("gain")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")

    def test_missing_column_fails(self):
        self.write_gain()
        write_table(self.work.name, "gain_code2.dat",
                    {"frequency": [F0], "s21r": [1.0], "s21i": [0.0]})
        status, _, err = self.run_main("gain")
        self.assertEqual(status, 1)
        self.assertIn("column s11r missing", err)

    def write_drive(self, skip_column=None):
        """A drive sweep whose output rises 3 dB a step to 10 dBm, whose
        array current, a mean under a 2 mA ripple, is 6 + 0.1 pav mA in mode 6
        and 4 + 0.1 pav mA in mode 5, and whose power stage current, a mean
        under a 30 mA ripple, is 40 - 2 pav mA in mode 6 and 30 - 2 pav mA in
        mode 5."""
        time = np.linspace(0.0, 8e-9, 2001)
        phase = 2 * np.pi * F0 * time
        for code, base in ((7, 6.0), (6, 4.0)):
            for step, level in enumerate(measure.DRIVE_LEVELS):
                out = 10.0 - 3.0 * (len(measure.DRIVE_LEVELS) - 1 - step)
                columns = {"time": time}
                for name in measure.DRIVE_COLUMNS:
                    columns[name] = np.zeros_like(time)
                columns["rf_out"] = math.sqrt(2 * 50 * 1e-3 * 10 ** (out / 10)) * np.sin(phase)
                columns["idrv"] = 1e-3 * (base + 0.1 * level + 2.0 * np.sin(phase))
                stage = {7: 40.0, 6: 30.0}[code]
                columns["ipa"] = 1e-3 * (stage - 2.0 * level + 30.0 * np.sin(phase))
                if skip_column:
                    del columns[skip_column]
                write_table(self.work.name, "drive_code%d_pav%d.dat" % (code, level), columns)

    def run_drive(self):
        status, out, err = self.run_main("drive")
        figures = {line.split(" = ")[0]: float(line.split(" = ")[1])
                   for line in out.splitlines()}
        return status, figures, err

    def test_drive_bench_prints_array_current_at_rated_drive(self):
        self.write_drive()
        status, figures, err = self.run_drive()
        self.assertEqual(status, 0, err)
        # -3 dBm in: 6 - 0.3 mA in mode 6 and 4 - 0.3 mA in mode 5, against
        # 3.9 mA at the sweep's first level
        self.assertAlmostEqual(figures["drv_idc_ma"], 5.7, places=6)
        self.assertAlmostEqual(figures["m6_drv_idc_ma"], 5.7, places=6)
        self.assertAlmostEqual(figures["m5_drv_idc_ma"], 3.7, places=6)
        self.assertAlmostEqual(figures["pout_dbm"], 10.0, places=2)

    def test_drive_bench_prints_stage_current_at_rated_drive(self):
        self.write_drive()
        status, figures, err = self.run_drive()
        self.assertEqual(status, 0, err)
        # -3 dBm in: 40 + 6 mA in mode 6 and 30 + 6 mA in mode 5, against
        # 82 mA at the sweep's first level and 52 mA at -9 dBm
        self.assertAlmostEqual(figures["ps_idc_ma"], 46.0, places=6)
        self.assertAlmostEqual(figures["m6_ps_idc_ma"], 46.0, places=6)
        self.assertAlmostEqual(figures["m5_ps_idc_ma"], 36.0, places=6)

    def test_drive_bench_without_stage_current_fails(self):
        self.write_drive(skip_column="ipa")
        status, out, err = self.run_main("drive")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("column ipa missing", err)

    def test_drive_bench_without_array_current_fails(self):
        self.write_drive(skip_column="idrv")
        status, out, err = self.run_main("drive")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("column idrv missing", err)

    def write_power(self):
        """A power sweep of 20 dB gain into a soft knee, with the second
        harmonic at -40 dBc and the third at -50 dBc at every level."""
        levels = measure.POWER_LEVELS
        pout, _ = rapp_sweep(levels, 20.0, 12.0, 2.0)
        time = np.linspace(0.0, 8e-9, 2001)
        phase = 2 * np.pi * F0 * time
        for level, out in zip(levels, pout):
            source = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
            carrier = math.sqrt(2 * 50 * 1e-3 * 10 ** (out / 10))
            output = carrier * (np.sin(phase) + 0.01 * np.sin(2 * phase)
                                + 10 ** (-50 / 20) * np.sin(3 * phase))
            write_table(self.work.name, "power_pav%d.dat" % level,
                        {"time": time, "src": source * np.sin(phase),
                         "rf_in": 0.5 * source * np.sin(phase), "rf_out": output,
                         "d": 0.1 * np.sin(phase), "idd": np.full_like(time, 0.02)})
        write_table(self.work.name, "power_ac.dat",
                    {"frequency": [F0], "outr": [5.0], "outi": [0.0]})

    def test_power_bench_prints_harmonics(self):
        self.write_power()
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = measure.main(["power", "--dir", self.work.name, "--vdd", "1.8"])
        self.assertEqual(status, 0, err.getvalue())
        figures = {name: float(value) for name, value in
                   (line.split(" = ") for line in out.getvalue().splitlines())}
        self.assertAlmostEqual(figures["h2_dbc"], -40.0, delta=0.05)
        self.assertAlmostEqual(figures["h3_dbc"], -50.0, delta=0.05)

    def test_power_bench_missing_level_fails(self):
        self.write_power()
        os.remove(os.path.join(self.work.name, "power_pav-6.dat"))
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = measure.main(["power", "--dir", self.work.name, "--vdd", "1.8"])
        self.assertEqual(status, 1)
        self.assertEqual(out.getvalue(), "")
        self.assertIn("power_pav-6.dat", err.getvalue())

    def write_wake(self, standby=None):
        """Wake records of codes 7, 1 and 0 with 20 nA into iref while asleep,
        and any extra pin currents of standby[code] over the whole record."""
        time = np.linspace(0, 1.2e-6, 12001)
        edge = measure.WAKE_EDGE
        for code, tau in ((7, 30e-9), (1, 20e-9), (0, None)):
            rise = np.where(time < edge, 0.0, 1 - np.exp(-(time - edge) / tau)) if tau else 0 * time
            columns = {"time": time, "idd": 1e-4 * rise + 1e-7, "idrv": 5e-3 * rise,
                       "ipa": 8e-3 * rise, "iref": np.full_like(time, 2e-8)}
            for pin in measure.PIN_CURRENTS:
                columns.setdefault(pin, np.zeros_like(time))
            for pin, value in (standby or {}).get(code, {}).items():
                columns[pin] = columns[pin] + value
            write_table(self.work.name, "wake_code%d.dat" % code, columns)

    def wake_figures(self, standby=None):
        self.write_wake(standby)
        status, out, err = self.run_main("wake")
        self.assertEqual(status, 0, err)
        return {name: float(value) for name, value in
                (line.split(" = ") for line in out.splitlines())}

    def test_wake_bench(self):
        figures = self.wake_figures()
        self.assertAlmostEqual(figures["settle_ns"], 30 * math.log(20), delta=0.3)
        self.assertAlmostEqual(figures["settle_drv_bottom_ns"], 20 * math.log(20), delta=0.3)
        self.assertAlmostEqual(figures["standby_ua"], 0.12, places=6)

    def test_standby_counts_gain_pin(self):
        # 3 uA into gain2 with code 111 held is seen on top of the 0.12 uA
        figures = self.wake_figures({7: {"igain2": 3e-6}})
        self.assertAlmostEqual(figures["standby_code7_ua"], 3.12, places=6)
        self.assertAlmostEqual(figures["standby_ua"], 3.12, places=6)

    def test_standby_counts_returned_current(self):
        # a pin that returns 1 uA adds to the figure instead of cancelling
        figures = self.wake_figures({7: {"ienable": -1e-6, "irf_out": 0.5e-6}})
        self.assertAlmostEqual(figures["standby_code7_ua"], 1.62, places=6)

    def test_standby_worst_code_either_order(self):
        figures = self.wake_figures({0: {"igain0": 2e-6}, 7: {"igain1": 1e-6}})
        self.assertAlmostEqual(figures["standby_ua"], 2.12, places=6)
        figures = self.wake_figures({0: {"igain0": 1e-6}, 7: {"igain1": 2e-6}})
        self.assertAlmostEqual(figures["standby_ua"], 2.12, places=6)

    def test_standby_missing_pin_fails(self):
        self.write_wake()
        table = measure.read_table(os.path.join(self.work.name, "wake_code0.dat"),
                                   ["idd", "idrv", "ipa", "iref"])
        write_table(self.work.name, "wake_code0.dat",
                    {"time": table["scale"], "idd": table["idd"], "idrv": table["idrv"],
                     "ipa": table["ipa"], "iref": table["iref"]})
        status, out, err = self.run_main("wake")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("column ienable missing", err)

    def write_float(self, extra, operating_extra=45e-6, open_segments=(1.8, 1.8, 1.8)):
        """Standby runs 0 to 2 and operating runs 3 to 5, each pin low,
        high and open. The operating runs draw 10 mA in code 000 and 20 mA
        in code 111, and another 1 mA before their window."""
        time = np.linspace(0, 400e-9, 4001)
        standby = (2e-7, 3e-7, 2e-7 + extra)
        operating = (10e-3, 20e-3, 20e-3 + operating_extra)
        segments = ((0.0,) * 3, (1.8,) * 3, open_segments)
        for index in range(6):
            columns = {pin: np.zeros_like(time) for pin in measure.PIN_CURRENTS}
            if index < 3:
                columns["idd"] = np.where(time < 100e-9, standby[index], 5e-3)
                columns["vgain0"] = np.where(time < 100e-9, 0.9 * index / 2, 0.0)
                levels = (0.0,) * 3
            else:
                columns["idd"] = operating[index - 3] + np.where(time < 300e-9, 1e-3, 0.0)
                columns["vgain0"] = np.full_like(time, 0.8 * (index - 3) / 2)
                levels = segments[index - 3]
            for bit, level in enumerate(levels):
                columns["seg_on%d" % bit] = np.full_like(time, level)
            write_table(self.work.name, "standby_run%d.dat" % index, dict(time=time, **columns))

    def float_figures(self, *args, **kwargs):
        self.write_float(*args, **kwargs)
        status, out, err = self.run_main("standby_float")
        self.assertEqual(status, 0, err)
        return {name: float(value) for name, value in
                (line.split(" = ") for line in out.splitlines())}

    def test_standby_float(self):
        figures = self.float_figures(5e-8)
        self.assertAlmostEqual(figures["standby_high_ua"], 0.3, places=6)
        self.assertAlmostEqual(figures["open_extra_ua"], 0.05, places=6)
        self.assertAlmostEqual(figures["open_pin_v"], 0.9, places=6)

    def test_operating_open_pin_against_code_111(self):
        figures = self.float_figures(0.0)
        self.assertAlmostEqual(figures["operating_low_ma"], 10.0, places=6)
        self.assertAlmostEqual(figures["operating_high_ma"], 20.0, places=6)
        self.assertAlmostEqual(figures["operating_open_pin_v"], 0.8, places=6)
        self.assertEqual(figures["operating_open_code"], 7.0)
        self.assertAlmostEqual(figures["operating_open_extra_ua"], 45.0, places=3)

    def test_operating_open_pin_against_code_000(self):
        # the same open run read as code 000 is held against the low run
        figures = self.float_figures(0.0, -9.99e-3, (0.02, 0.0, 0.05))
        self.assertEqual(figures["operating_open_code"], 0.0)
        self.assertAlmostEqual(figures["operating_open_extra_ua"], 10.0, places=3)

    def test_operating_open_pin_mixed_code_fails(self):
        self.write_float(0.0, open_segments=(1.8, 0.0, 1.8))
        status, out, err = self.run_main("standby_float")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("code 5", err)

    def test_operating_open_pin_mid_level_fails(self):
        self.write_float(0.0, open_segments=(1.8, 0.9, 1.8))
        status, out, err = self.run_main("standby_float")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("seg_on1 sits at 0.9 V", err)

    def test_standby_float_missing_run_fails(self):
        for index in (2, 5):
            self.write_float(0.0)
            os.remove(os.path.join(self.work.name, "standby_run%d.dat" % index))
            status, out, _ = self.run_main("standby_float")
            self.assertEqual(status, 1)
            self.assertEqual(out, "")

    def test_operating_segment_column_missing_fails(self):
        self.write_float(0.0)
        table = measure.read_table(os.path.join(self.work.name, "standby_run4.dat"),
                                   measure.PIN_CURRENTS + ["vgain0"])
        write_table(self.work.name, "standby_run4.dat",
                    dict(time=table["scale"], vgain0=table["vgain0"],
                         **{pin: table[pin] for pin in measure.PIN_CURRENTS}))
        status, out, err = self.run_main("standby_float")
        self.assertEqual(status, 1)
        self.assertIn("column seg_on0 missing", err)

    def write_sweep(self, span=(1e9, 4e9)):
        frequency = np.linspace(span[0], span[1], 301)
        for code in measure.CODES:
            # a single resonance at 2.5 GHz whose peak is 2 dB a code
            s21 = 10 ** (2 * code / 20) / (1 + 4j * (frequency / 2.5e9 - 2.5e9 / frequency))
            write_table(self.work.name, "s21_sweep_code%d.dat" % code,
                        {"frequency": frequency, "s21r": s21.real, "s21i": s21.imag})

    def test_s21_sweep_bench(self):
        self.write_sweep()
        status, out, _ = self.run_main("s21_sweep")
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in out.splitlines())
        self.assertAlmostEqual(float(figures["peak_ghz_code7"]), 2.5, places=6)
        detune = 4 * (2.44 / 2.5 - 2.5 / 2.44)
        self.assertAlmostEqual(float(figures["s21_code3_db"]),
                               6 - 10 * math.log10(1 + detune ** 2), delta=0.01)

    def test_s21_sweep_short_span_fails(self):
        self.write_sweep(span=(1e9, 3e9))
        status, out, err = self.run_main("s21_sweep")
        self.assertEqual(status, 1)
        self.assertIn("does not span", err)

    def write_code_change(self):
        for name in measure.CHANGE_RUNS.values():
            write_table(self.work.name, name,
                        change_record([(CHANGE + 1e-9, CHANGE + 9e-9, 0.1)], length=140e-9))

    def test_code_change_bench(self):
        self.write_code_change()
        status, out, _ = self.run_main("code_change")
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in out.splitlines())
        self.assertAlmostEqual(float(figures["via000_dip_db"]), 20.0, delta=0.05)
        # a cycle partly inside a deep dip reads below 1 dB, so each end
        # may add up to one cycle
        below = float(figures["via111_below_1db_ns"])
        self.assertGreater(below, 8.0 - 0.1)
        self.assertLess(below, 8.0 + 2e9 / F0)

    def test_code_change_missing_run_fails(self):
        self.write_code_change()
        os.remove(os.path.join(self.work.name, measure.CHANGE_RUNS["via111"]))
        status, out, err = self.run_main("code_change")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("missing data file", err)

    def test_code_change_garbled_run_fails(self):
        self.write_code_change()
        path = os.path.join(self.work.name, measure.CHANGE_RUNS["via000"])
        with open(path) as handle:
            lines = handle.readlines()
        lines[5000] = lines[5000].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.writelines(lines)
        status, out, err = self.run_main("code_change")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("unparsed number", err)


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_package.py    Unit tests of the package and ground sweep figures
# ----------------------------------------------------------------------------

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

F0 = measure.F0
FREQUENCIES = [1e8, F0, 1e10]


def write_table(folder, name, columns):
    names = list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*[columns[key] for key in names]):
            handle.write(" ".join("%.12e" % value for value in row) + "\n")


def pad_columns(s21, s22=0.0):
    """A unilateral two-port with S11 = 0: mu = 1 / |S22| (1e3 where S22 = 0)."""
    points = len(FREQUENCIES)
    return {"frequency": FREQUENCIES,
            "s11r": [0.0] * points, "s11i": [0.0] * points,
            "s12r": [0.0] * points, "s12i": [0.0] * points,
            "s21r": [s21] * points, "s21i": [0.0] * points,
            "s22r": [s22] * points, "s22i": [0.0] * points}


class PackageTest(unittest.TestCase):

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.folder = self.work.name

    def tearDown(self):
        self.work.cleanup()

    def run_main(self, bench):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = measure.main([bench, "--dir", self.folder])
        return status, out.getvalue(), err.getvalue()

    def write_package(self, s22_tie1=0.5, s22_tie3=0.5, s11_package=0.1, code_of_s11=None):
        # Bare die 20 dB in the top mode, the package 19.5 dB; S11 -20 dB but
        # for one code
        for code in measure.PACKAGE_CODES:
            bare = 10 ** ((8 + 2 * code) / 20)
            package = 10 ** ((7.5 + 2 * code) / 20)
            s11 = s11_package if code == code_of_s11 else 0.1
            write_table(self.folder, "package_pkg0_code%d.dat" % code,
                        {"frequency": [F0], "s21r": [bare], "s21i": [0.0],
                         "s11r": [0.1], "s11i": [0.0]})
            write_table(self.folder, "package_pkg1_code%d.dat" % code,
                        {"frequency": [F0], "s21r": [package], "s21i": [0.0],
                         "s11r": [s11], "s11i": [0.0]})
            write_table(self.folder, "package_tie1_code%d.dat" % code,
                        pad_columns(package, s22_tie1 if code == 7 else 0.25))
            write_table(self.folder, "package_tie3_code%d.dat" % code,
                        pad_columns(package, s22_tie3 if code == 7 else 0.25))

    def test_known_figures(self):
        self.write_package()
        figures = measure.measure_package(self.folder)
        self.assertAlmostEqual(figures["s21_top_bare_db"], 22.0, places=6)
        self.assertAlmostEqual(figures["s21_package_loss_db"], 0.5, places=6)
        self.assertAlmostEqual(figures["s11_package_worst_db"], -20.0, places=6)
        self.assertAlmostEqual(figures["mu_tie1_code7"], 2.0, places=6)
        self.assertAlmostEqual(figures["mu_tie1_code0"], 4.0, places=6)
        self.assertAlmostEqual(figures["mu_package_min"], 2.0, places=6)

    def test_worst_tie_in_both_orders(self):
        self.write_package(s22_tie1=0.8, s22_tie3=0.5)
        self.assertAlmostEqual(measure.measure_package(self.folder)["mu_package_min"], 1.25)
        self.write_package(s22_tie1=0.5, s22_tie3=0.8)
        self.assertAlmostEqual(measure.measure_package(self.folder)["mu_package_min"], 1.25)

    def test_active_output_is_below_one(self):
        self.write_package(s22_tie3=1.25)
        self.assertAlmostEqual(measure.measure_package(self.folder)["mu_package_min"], 0.8)

    def test_worst_s11_is_a_mode_not_code_000(self):
        self.write_package(s11_package=0.5, code_of_s11=0)
        self.assertAlmostEqual(measure.measure_package(self.folder)["s11_package_worst_db"],
                               -20.0, places=6)
        self.write_package(s11_package=0.5, code_of_s11=3)
        self.assertAlmostEqual(measure.measure_package(self.folder)["s11_package_worst_db"],
                               -6.0206, places=3)

    def test_missing_tie_fails(self):
        self.write_package()
        os.remove(os.path.join(self.folder, "package_tie3_code0.dat"))
        status, out, err = self.run_main("package")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("package_tie3_code0.dat", err)

    def test_garbled_bare_die_fails(self):
        self.write_package()
        with open(os.path.join(self.folder, "package_pkg0_code7.dat"), "w") as handle:
            handle.write("frequency s21r s21i s11r s11i\n2.44e9 nan 0 0.1 0\n")
        status, out, _ = self.run_main("package")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")


class GroundSweepTest(unittest.TestCase):

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.folder = self.work.name

    def tearDown(self):
        self.work.cleanup()

    def write_sweep(self, s22_of):
        for term in measure.GROUND_TERMS:
            for inductance in measure.GROUND_PH:
                for code in measure.PACKAGE_CODES:
                    write_table(self.folder, "ground_%s_%dph_code%d.dat" % (term, inductance, code),
                                pad_columns(2.0, s22_of(term, inductance, code)))

    def test_held_range(self):
        mu = {0: 0.99, 100: 1.1, 200: 1.2, 300: 0.9, 400: 1.1}
        self.assertEqual(measure.held_range(mu, 200), (100, 200))
        self.assertEqual(measure.held_range(dict(reversed(list(mu.items()))), 200), (100, 200))
        self.assertEqual(measure.held_range({0: 1.2, 50: 1.1, 1000: 1.01}, 50), (0, 1000))

    def test_held_range_fails_at_the_stated_step(self):
        with self.assertRaises(measure.MeasureError):
            measure.held_range({0: 1.2, 200: 0.99, 400: 1.1}, 200)
        with self.assertRaises(measure.MeasureError):
            measure.held_range({0: 1.2, 400: 1.1}, 200)

    def test_stated_steps_are_the_package_values(self):
        values = {}
        with open(os.path.join(ROOT, "benches", "package.spice")) as handle:
            for line in handle:
                words = line.split()
                if len(words) == 4 and words[0] == ".param" and words[2] == "=":
                    values[words[1]] = words[3]
        self.assertEqual(values["lvss"], "0.2n")
        self.assertEqual(values["lvss_pa"], "0.2n")
        self.assertEqual(values["lpad"], "0.05n")
        self.assertEqual(measure.GROUND_STATED_PH, {"both": 200, "pa": 200, "pad": 50})

    def test_known_sweep(self):
        # mu = 1 / S22: 'both' drops under 1 from 500 pH on, in code 5 only;
        # 'pa' at 0 pH and from 250 pH on; 'pad' never
        def s22(term, inductance, code):
            if term == "both" and inductance >= 500 and code == 5:
                return 1.1
            if term == "pa" and (inductance >= 250 or inductance == 0):
                return 1.05
            return 0.5
        self.write_sweep(s22)
        figures = measure.measure_ground_sweep(self.folder)
        self.assertAlmostEqual(figures["largest_both_nh"], 0.4)
        self.assertAlmostEqual(figures["largest_pa_nh"], 0.2)
        self.assertAlmostEqual(figures["largest_pad_nh"], 1.0)
        self.assertAlmostEqual(figures["least_both_nh"], 0.0)
        self.assertAlmostEqual(figures["least_pa_nh"], 0.05)
        self.assertAlmostEqual(figures["mu_both_500ph"], 1 / 1.1)
        self.assertAlmostEqual(figures["mu_both_400ph"], 2.0)

    def test_missing_step_fails(self):
        self.write_sweep(lambda term, inductance, code: 0.5)
        os.remove(os.path.join(self.folder, "ground_pad_800ph_code3.dat"))
        with self.assertRaises(measure.MeasureError):
            measure.measure_ground_sweep(self.folder)


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_ground_record.py    Unit tests of the ground inductance record
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import ground_record  # noqa: E402

CONFIG = "mk/records.toml"
STEPS = (0, 200, 1000)


def write_run(folder, corner, status=0, figures=None, log=None):
    base = os.path.join(folder, "ground_sweep.%s" % corner)
    with open(base + ".status", "w") as handle:
        handle.write("%d\n" % status)
    with open(base + ".log", "w") as handle:
        handle.write(log or "ground_sweep %s: mu_both_0ph=1.1 and 12 more\n" % corner)
    if figures is None:
        return
    post = os.path.join(base, "spec", "ground_sweep", corner)
    os.makedirs(post)
    with open(os.path.join(post, "post.log"), "w") as handle:
        for name, value in figures.items():
            handle.write("%s = %s\n" % (name, value))


def sweep_figures(mu_both_1000=0.9):
    figures = {}
    for term in ("both", "pa", "pad"):
        for step in STEPS:
            figures["mu_%s_%dph" % (term, step)] = 1.05
        figures["least_%s_nh" % term] = 0.0
        figures["largest_%s_nh" % term] = 1.0
    figures["mu_both_1000ph"] = mu_both_1000
    figures["largest_both_nh"] = 0.2
    return figures


class GroundRecordTest(unittest.TestCase):

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.folder = self.work.name

    def tearDown(self):
        self.work.cleanup()

    def record(self, corners):
        return ground_record.record_text(CONFIG, self.folder, corners, root=ROOT)

    def test_known_record(self):
        write_run(self.folder, "tt", figures=sweep_figures(0.9))
        figures = sweep_figures(0.95)
        figures["largest_both_nh"] = 0.4
        write_run(self.folder, "ff_cold", figures=figures)
        text, failures = self.record(["tt", "ff_cold"])
        self.assertEqual(failures, [])
        self.assertIn("at revision ", text)
        self.assertIn("driver_array extracted (capacitance only)", text)
        rows = {line.split("  ")[0]: line for line in text.splitlines()}
        self.assertIn("0.9000", rows["1.00"])
        self.assertIn("0.9500", rows["1.00"])
        # least over the corners, whichever corner holds less
        self.assertTrue(rows["Both ground pins together"].rstrip().endswith("0.20"))
        self.assertIn("0.00 to 0.40", rows["Both ground pins together"])

    def test_failed_run_is_named(self):
        write_run(self.folder, "tt", figures=sweep_figures())
        write_run(self.folder, "ff_cold", status=1,
                  log="measure.py ground_sweep: mu is not above 1 at the stated 200 pH\n")
        text, failures = self.record(["tt", "ff_cold"])
        self.assertEqual(len(failures), 1)
        self.assertIn("ground_sweep at ff_cold: FAILED, exit 1", failures[0])
        self.assertIn("FAILED", text)

    def test_garbled_post_log_fails(self):
        write_run(self.folder, "tt", figures=sweep_figures())
        with open(os.path.join(self.folder, "ground_sweep.tt", "spec", "ground_sweep", "tt",
                               "post.log"), "a") as handle:
            handle.write("mu_pad_50ph = about one\n")
        with self.assertRaises(ground_record.RecordError):
            self.record(["tt"])

    def test_missing_figure_fails(self):
        figures = sweep_figures()
        del figures["least_pa_nh"]
        write_run(self.folder, "tt", figures=figures)
        with self.assertRaises(ground_record.RecordError):
            self.record(["tt"])

    def test_unknown_corner_fails(self):
        write_run(self.folder, "tt", figures=sweep_figures())
        with self.assertRaises(ground_record.RecordError):
            self.record(["nocorner"])


if __name__ == "__main__":
    unittest.main()

# ----------------------------------------------------------------------------
# test_drawn_record.py    Unit tests of the drawn-against-schematic record
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import drawn_record  # noqa: E402
from crossings import CrossingError  # noqa: E402

CONFIG = os.path.join(ROOT, "tests", "cases", "drawn_record", "config.toml")

# Schematic figures of every run; the drawn lane adds offsets to them
FIGURES = {
    ("gain", "tt"): {"s21_top_db": 21.8, "s11_worst_db": -21.3, "s21_mute_db": -50.4},
    ("power", "tt"): {"p1db_dbm": 13.3, "s21_db": 21.8, "idd_ma": 26.0, "pae_peak_pct": 33.6,
                      "h2_dbc": -43.6, "h3_dbc": -48.9},
}


def write_runs(folder, offsets=None, skip=(), seconds=None):
    for lane in drawn_record.LANES:
        os.makedirs(os.path.join(folder, lane), exist_ok=True)
        for (bench, corner), figures in FIGURES.items():
            if (lane, bench, corner) in skip:
                continue
            if lane == "drawn":
                figures = {name: value + (offsets or {}).get((bench, name), 0.0)
                           for name, value in figures.items()}
            base = os.path.join(folder, lane, "%s.%s" % (bench, corner))
            text = ", ".join("%s=%.4f" % item for item in figures.items())
            with open(base + ".log", "w") as handle:
                handle.write("%s %s: %s\n" % (bench, corner, text))
            with open(base + ".status", "w") as handle:
                handle.write("0\n")
        with open(os.path.join(folder, lane, "power.tt.seconds"), "w") as handle:
            handle.write((seconds or {}).get(lane, {"schematic": "200.4", "drawn": "216.5"}[lane]))


def row_of(text, bench, name):
    for line in text.splitlines():
        if line.split()[:3] == [bench, "tt", name]:
            return line.split()
    raise AssertionError("no row for %s %s" % (bench, name))


class ConfigTest(unittest.TestCase):

    def test_drawn_cell_is_taken_out_with_its_comment(self):
        with open(CONFIG) as handle:
            text = drawn_record.schematic_config_text(handle.read(), "b")
        data = tomllib.loads(text)
        self.assertEqual([cell["name"] for cell in data["cell"]], ["a", "c"])
        self.assertNotIn("extracted", text)
        self.assertNotIn("simulated from its own extraction", text)
        self.assertIn("# a is drawn", text)
        self.assertEqual(data["spice"], {"init": ["set num_threads=1"]})

    def test_other_cell_is_taken_out_alone(self):
        with open(CONFIG) as handle:
            data = tomllib.loads(drawn_record.schematic_config_text(handle.read(), "a"))
        self.assertEqual([cell["name"] for cell in data["cell"]], ["b", "c"])

    def test_undrawn_or_unknown_cell_fails(self):
        with open(CONFIG) as handle:
            text = handle.read()
        for cell in ("c", "nocell"):
            with self.assertRaises(CrossingError):
                drawn_record.schematic_config_text(text, cell)

    def test_missing_source_fails(self):
        with tempfile.TemporaryDirectory() as work:
            status = drawn_record.main(["config", os.path.join(work, "none.toml"),
                                        os.path.join(work, "out.toml"), "--cell", "b"])
            self.assertEqual(status, 1)
            self.assertFalse(os.path.exists(os.path.join(work, "out.toml")))


class RecordTest(unittest.TestCase):

    def record(self, **kwargs):
        with tempfile.TemporaryDirectory() as work:
            write_runs(work, **kwargs)
            out = os.path.join(work, "record.txt")
            status = drawn_record.main(["record", "--runs", work, "--out", out, "--cell", "b",
                                        "--header", "# made here"])
            with open(out) as handle:
                return status, handle.read()

    def test_known_costs(self):
        # The drawn block loses 0.7 dB of S21 and gains 0.6 dB of 1-dB point
        status, text = self.record(offsets={("gain", "s21_top_db"): -0.7,
                                            ("power", "s21_db"): -0.3,
                                            ("power", "p1db_dbm"): 0.6})
        self.assertEqual(status, 0)
        self.assertTrue(text.startswith("# made here\n"))
        self.assertEqual(row_of(text, "gain", "s21_top_db")[3:], ["21.80", "21.10", "+0.70", "0.5", "MISS"])
        self.assertEqual(row_of(text, "power", "s21_db")[3:], ["21.80", "21.50", "+0.30", "0.5", "within"])
        self.assertEqual(row_of(text, "power", "p1db_dbm")[3:], ["13.30", "13.90", "-0.60", "0.5", "within"])
        self.assertIn("gain s21_top_db at tt: MISS, the drawn b costs 0.70 dB", text)

    def test_loss_in_the_other_lane_is_no_cost(self):
        # A drawn figure 0.7 dB above the schematic's is within, not a miss
        status, text = self.record(offsets={("gain", "s21_top_db"): 0.7})
        self.assertEqual(row_of(text, "gain", "s21_top_db")[5:], ["-0.70", "0.5", "within"])
        self.assertIn("every cost is within", text)

    def test_run_times_are_printed(self):
        status, text = self.record(seconds={"schematic": "100", "drawn": "250.0"})
        self.assertIn("Wall time of the power bench at tt: schematic 100 s, drawn 250 s", text)

    def test_missing_run_fails(self):
        status, text = self.record(skip=[("drawn", "power", "tt")])
        self.assertEqual(status, 1)
        self.assertEqual(row_of(text, "power", "p1db_dbm")[3:], ["13.30", "FAILED", "-", "0.5", "FAILED"])
        self.assertIn("power at tt, drawn: FAILED, not run", text)

    def test_garbled_run_time_fails(self):
        status, text = self.record(seconds={"drawn": "about 3 min"})
        self.assertEqual(status, 1)
        self.assertIn("garbled run time", text)


if __name__ == "__main__":
    unittest.main()

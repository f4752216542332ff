# ----------------------------------------------------------------------------
# test_rc_record.py    Unit tests of the resistance extraction record
# ----------------------------------------------------------------------------

import os
import re
import sys
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import rc_record  # noqa: E402
from crossings import CrossingError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "rc_record")

# Capacitance-only figures of every run, and the resistance ones as offsets
C_FIGURES = {
    ("array", "tt"): {"gain_db": 12.7},
    ("array", "ss_hot"): {"gain_db": 11.2},
    ("array", "ff_cold"): {"gain_db": 14.3},
    ("stage", "tt"): {"gain_db": 9.8},
    ("stage", "ss_hot"): {"gain_db": 7.4},
    ("stage", "ff_cold"): {"gain_db": 13.1},
    ("gain", "tt"): {"s21_top_db": 22.4, "s21_mute_db": -55.0, "span_db": 15.3},
    ("gain", "ss_lowrc_hot"): {"s21_top_db": 17.0, "s21_mute_db": -52.0, "span_db": 15.4},
    ("power", "tt"): {"p1db_dbm": 12.9, "s21_db": 22.4, "idd_ma": 25.1},
}


def write_runs(folder, offsets=None, skip=()):
    for extraction in rc_record.EXTRACTIONS:
        os.makedirs(os.path.join(folder, extraction), exist_ok=True)
        for (bench, corner), figures in C_FIGURES.items():
            if (extraction, bench, corner) in skip:
                continue
            if extraction == "rc":
                figures = {name: value + (offsets or {}).get((bench, corner, name), 0.0)
                           for name, value in figures.items()}
            base = os.path.join(folder, extraction, "%s.%s" % (bench, corner))
            text = ", ".join("%s=%.4f" % item for item in figures.items())
            with open(base + ".log", "w") as handle:
                handle.write("%s %s: %s\n" % (bench, corner, text))
            with open(base + ".status", "w") as handle:
                handle.write("0\n")


def result_of(text, bench, corner, name):
    for line in text.splitlines():
        if line.split()[:3] == [bench, corner, name]:
            return line.split()
    raise AssertionError("no row for %s %s %s" % (bench, corner, name))


class ConfigTest(unittest.TestCase):

    def test_models_cell_with_layout_is_changed(self):
        text = rc_record.rc_config_text(
            '[[cell]]\nname = "a"\nlayout = "a.mag"\nparasitics = "c"\n\n'
            '[[cell]]\nname = "b"\nschematic = "b.spice"\n\n[spice]\ninit = []\n', "models")
        data = tomllib.loads(text)
        self.assertEqual(data["cell"][0]["parasitics"], "rc")
        self.assertNotIn("parasitics", data["cell"][1])
        self.assertEqual(data["spice"], {"init": []})

    def test_own_extraction_is_dropped(self):
        text = rc_record.rc_config_text(
            '[[cell]]\nname = "a"\nlayout = "a.mag"\nparasitics = "c"\n'
            'extracted = "a_merged.spice"\n\n[[cell]]\nname = "b"\nextracted = "b.spice"\n', "models")
        data = tomllib.loads(text)
        self.assertEqual(data["cell"][0], {"name": "a", "layout": "a.mag", "parasitics": "rc"})
        self.assertEqual(data["cell"][1], {"name": "b", "extracted": "b.spice"})

    def test_analog_cell_gets_the_key(self):
        text = rc_record.rc_config_text('[[cell]]\nname = "a"\nports = "x y"\n', "analog")
        self.assertEqual(tomllib.loads(text)["cell"], [{"name": "a", "parasitics": "rc", "ports": "x y"}])

    def test_no_drawn_cell_fails(self):
        with self.assertRaises(CrossingError):
            rc_record.rc_config_text('[[cell]]\nname = "b"\nschematic = "b.spice"\n', "models")

    def test_kind_from_include(self):
        with tempfile.TemporaryDirectory() as work:
            limits = os.path.join(work, "limits.toml")
            with open(limits, "w") as handle:
                handle.write('kind = "analog"\n')
            source = os.path.join(work, "block.toml")
            with open(source, "w") as handle:
                handle.write('include = "%s"\n\n[[cell]]\nname = "a"\n' % limits)
            target = os.path.join(work, "copy.toml")
            rc_record.write_config(source, target)
            with open(target, "rb") as handle:
                data = tomllib.load(handle)
            self.assertEqual(data["cell"][0]["parasitics"], "rc")
            self.assertEqual(data["patience"], 3)

    def test_garbled_config_fails(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaises(CrossingError):
                rc_record.write_config(os.path.join(CASES, "garbled.toml"),
                                       os.path.join(work, "copy.toml"))


class RecordTest(unittest.TestCase):

    def setUp(self):
        # Every run is made in these cases; NotRunTest covers runs that are not
        self.not_run = rc_record.NOT_RUN
        rc_record.NOT_RUN = {}
        self.work = tempfile.TemporaryDirectory()

    def tearDown(self):
        rc_record.NOT_RUN = self.not_run
        self.work.cleanup()

    def test_differences_within(self):
        write_runs(self.work.name, {("array", "tt", "gain_db"): -0.25})
        text, failures = rc_record.record_text(self.work.name)
        self.assertEqual(failures, [])
        self.assertEqual(result_of(text, "array", "tt", "gain_db")[3:], ["12.70", "12.45", "-0.25", "0.3", "within"])
        self.assertIn("every difference is within", text)

    def test_a_loss_and_a_gain_both_miss(self):
        for offset in (-6.0, +0.6):
            write_runs(self.work.name, {("gain", "tt", "s21_top_db"): offset})
            text, _ = rc_record.record_text(self.work.name)
            self.assertEqual(result_of(text, "gain", "tt", "s21_top_db")[-1], "MISS")
            self.assertIn("gain s21_top_db at tt: MISS, %+.2f dB" % offset, text)

    def test_array_allowance_is_tighter(self):
        write_runs(self.work.name, {("array", "ss_hot", "gain_db"): -0.4,
                                    ("power", "tt", "p1db_dbm"): -0.4})
        text, _ = rc_record.record_text(self.work.name)
        self.assertEqual(result_of(text, "array", "ss_hot", "gain_db")[-1], "MISS")
        self.assertEqual(result_of(text, "power", "tt", "p1db_dbm")[-1], "within")

    def test_missing_run_fails(self):
        write_runs(self.work.name, skip=[("rc", "power", "tt")])
        text, failures = rc_record.record_text(self.work.name)
        self.assertEqual(len(failures), 1)
        self.assertIn("power at tt, rc extraction: FAILED", failures[0])
        self.assertEqual(result_of(text, "power", "tt", "p1db_dbm")[-1], "FAILED")

    def test_missing_figure_fails(self):
        write_runs(self.work.name)
        with open(os.path.join(self.work.name, "c", "gain.tt.log"), "w") as handle:
            handle.write("gain tt: s21_top_db=22.4\n")
        _, failures = rc_record.record_text(self.work.name)
        self.assertEqual(len(failures), 1)
        self.assertIn("no figure", failures[0])


# The record's figures written back as runs must give the record again
class NotRunTest(unittest.TestCase):

    def test_run_not_made_fails_with_its_reason(self):
        saved = rc_record.NOT_RUN
        rc_record.NOT_RUN = {("rc", "power", "tt"): "too long here"}
        try:
            self.assertNotIn(("step_pa", "power", "tt"), rc_record.runs("rc"))
            self.assertIn(("step_pa", "power", "tt"), rc_record.runs("c"))
            with tempfile.TemporaryDirectory() as work:
                write_runs(work, skip=[("rc", "power", "tt")])
                text, failures = rc_record.record_text(work)
        finally:
            rc_record.NOT_RUN = saved
        self.assertEqual(failures, ["power at tt, rc extraction: NOT RUN, too long here"])
        self.assertEqual(result_of(text, "power", "tt", "p1db_dbm")[3:],
                         ["12.90", "NOT", "RUN", "-", "0.5", "NOT", "RUN"])
        self.assertEqual(result_of(text, "array", "tt", "gain_db")[-1], "within")


class CommittedRecordTest(unittest.TestCase):

    RECORD = os.path.join(ROOT, "doc", "records", "rc_extraction.txt")

    def test_generator_reproduces_committed_record(self):
        with open(self.RECORD) as handle:
            committed = handle.read()
        number = r"(-?[0-9.]+|NOT RUN|FAILED)"
        figures = {}
        for line in committed.splitlines():
            match = re.match(r"(array|stage|gain|power)\s+(\S+)\s+(\S+)\s+%s\s+%s(\s|$)"
                             % (number, number), line)
            if match:
                figures.setdefault(match.group(1, 2), []).append(match.group(3, 4, 5))
        self.assertEqual(len(figures), len(rc_record.runs()))
        with tempfile.TemporaryDirectory() as work:
            for index, extraction in enumerate(rc_record.EXTRACTIONS):
                os.makedirs(os.path.join(work, extraction))
                for (bench, corner), rows in figures.items():
                    values = [(row[0], row[1 + index]) for row in rows]
                    if any(not re.fullmatch(r"-?[0-9.]+", value) for _, value in values):
                        continue
                    base = os.path.join(work, extraction, "%s.%s" % (bench, corner))
                    text = ", ".join("%s=%s" % item for item in values)
                    with open(base + ".log", "w") as handle:
                        handle.write("%s %s: %s\n" % (bench, corner, text))
                    with open(base + ".status", "w") as handle:
                        handle.write("0\n")
            text, failures = rc_record.record_text(work)
        expected = ["%s at %s, %s extraction: NOT RUN, %s" % (bench, corner, extraction, reason)
                    for (extraction, bench, corner), reason in rc_record.NOT_RUN.items()]
        self.assertEqual(failures, expected)
        self.assertEqual(text, committed)


if __name__ == "__main__":
    unittest.main()

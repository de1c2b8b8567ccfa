"""ZEBIN model records: tests of the thd bench's mismatch table

Known samples in either order of their worst, the step's sign, a failed sample, a garbled log and a
folder with no sample, which must fail.
"""
import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import records  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def run(case):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        status = records.main(["records.py", "mismatch", os.path.join(CASES, case)])
    figs = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    return status, figs, out.getvalue()


class Mismatch(unittest.TestCase):
    def test_worst_first(self):
        status, figs, text = run("thd_mm_worst_first")
        self.assertEqual(figs["thd_worst_sample"], "tt_sample_1")
        self.assertAlmostEqual(float(figs["thd_worst_db"]), -58.3)
        self.assertEqual(figs["over_limit"], "1")
        # the failed sample is listed and fails the record
        self.assertIn("tt_sample_3 | failed", text)
        self.assertEqual(figs["failed"], "1")
        self.assertEqual(status, 1)

    def test_worst_last(self):
        status, figs, _ = run("thd_mm_worst_last")
        self.assertEqual(figs["thd_worst_sample"], "tt_sample_2")
        self.assertAlmostEqual(float(figs["thd_worst_db"]), -58.3)
        self.assertAlmostEqual(float(figs["thd_median_db"]), (-58.3 - 71) / 2)
        self.assertEqual(status, 0)

    def test_step_is_above_less_below(self):
        rows, failed = records.mismatch(os.path.join(CASES, "thd_mm_worst_last"))
        steps = {r[0]: r[4] for r in rows}
        self.assertAlmostEqual(steps["tt_sample_2"], 1500.0)
        self.assertAlmostEqual(steps["tt_sample_1"], -500.0)
        self.assertEqual(failed, [])

    def test_garbled_fails(self):
        status, _, _ = run("thd_mm_garbled")
        self.assertEqual(status, 1)

    def test_no_sample_fails(self):
        status, _, _ = run("thd_mm_empty")
        self.assertEqual(status, 1)
        status, _, _ = run("no_such_folder")
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()

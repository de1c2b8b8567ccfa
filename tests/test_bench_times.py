"""ZEBIN bench times: tests of scripts/bench_times.py

Known run times from set file times, both orders of a longest run, and missing or garbled inputs,
which must fail.
"""
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_times  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "bench_times.py")


def make_run(root, bench, run, start, end, log=True, names=("run.sp", "run.log")):
    d = os.path.join(root, "spec", bench, run)
    os.makedirs(d)
    sp = os.path.join(d, names[0])
    open(sp, "w").close()
    os.utime(sp, (start, start))
    if log:
        lg = os.path.join(d, names[1])
        open(lg, "w").close()
        os.utime(lg, (end, end))


COMMAND = ("command.log.cmd", "command.log")


class BenchTimes(unittest.TestCase):
    def test_known_times(self):
        with tempfile.TemporaryDirectory() as out:
            make_run(out, "pm", "tt", 1000, 1005)
            make_run(out, "pm", "ss", 2000, 2012)
            make_run(out, "gm", "tt", 3000, 3040)
            t = bench_times.bench_times(out)
            self.assertEqual(sorted(t["pm"]), [5.0, 12.0])
            self.assertEqual(t["gm"], [40.0])

    def test_longest_either_order(self):
        for first, second in ((3, 9), (9, 3)):
            with tempfile.TemporaryDirectory() as out:
                make_run(out, "scan", "a", 100, 100 + first)
                make_run(out, "scan", "b", 200, 200 + second)
                res = subprocess.run([sys.executable, SCRIPT, out], capture_output=True, text=True)
                self.assertEqual(res.returncode, 0)
                self.assertIn("longest     9.0 s", res.stdout)
                self.assertIn("12.0 s in all", res.stdout)

    def test_command_bench_times(self):
        with tempfile.TemporaryDirectory() as out:
            make_run(out, "model", "tt", 1000, 1150, names=COMMAND)
            make_run(out, "pm", "tt", 2000, 2007)
            t = bench_times.bench_times(out)
            self.assertEqual(t["model"], [150.0])
            self.assertEqual(t["pm"], [7.0])

    def test_command_without_log_fails(self):
        with tempfile.TemporaryDirectory() as out:
            make_run(out, "flow", "tt", 1000, 1060, log=False, names=COMMAND)
            with self.assertRaises(ValueError):
                bench_times.bench_times(out)

    def test_deck_without_log_is_not_a_command(self):
        with tempfile.TemporaryDirectory() as out:
            make_run(out, "pm", "tt", 1000, 1005, log=False)
            d = os.path.join(out, "spec", "pm", "tt")
            for name in COMMAND:
                open(os.path.join(d, name), "w").close()
            with self.assertRaises(ValueError):
                bench_times.bench_times(out)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as out:
            make_run(out, "pm", "tt", 1000, 1005, log=False)
            with self.assertRaises(ValueError):
                bench_times.bench_times(out)

    def test_missing_spec_fails(self):
        with tempfile.TemporaryDirectory() as out:
            res = subprocess.run([sys.executable, SCRIPT, out], capture_output=True, text=True)
            self.assertNotEqual(res.returncode, 0)
            self.assertIn("was signoff run", res.stderr)

    def test_log_older_than_deck_fails(self):
        with tempfile.TemporaryDirectory() as out:
            make_run(out, "pm", "tt", 1005, 1000)
            with self.assertRaises(ValueError):
                bench_times.bench_times(out)


if __name__ == "__main__":
    unittest.main()

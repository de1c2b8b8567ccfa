"""ZEBIN THD: tests of model/thd.py and of the model's distortion

A pure sine, a sine with known 2nd and 3rd harmonics, harmonics against the fundamental in either
size order, and missing or garbled records, which must fail. The model (model/zebin.sv in Icarus,
model/sine_tb.sv) with an offset step at the hand-over gives the THD of the ideal sine plus that step.
"""
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import fit  # noqa: E402
import thd  # noqa: E402

SCRIPT = os.path.join(ROOT, "model", "thd.py")
CASES = os.path.join(ROOT, "tests", "cases")


def sine(cycles=4, spc=1000, h2=0.0, h3=0.0, dc=1.65, amp=1.0):
    ph = 2 * math.pi * np.arange(cycles * spc) / spc
    return dc + amp * (np.sin(ph) + h2 * np.sin(2 * ph + 0.3) + h3 * np.sin(3 * ph - 1.1))


class Thd(unittest.TestCase):
    def test_pure_sine(self):
        self.assertLess(thd.thd_db(sine(), 4), -200)

    def test_known_harmonics(self):
        # 2nd at -60 dBc, 3rd at -66 dBc: 10 log10(1e-6 + 10^-6.6) = -59.03 dB
        want = 10 * math.log10(1e-6 + 10 ** -6.6)
        self.assertAlmostEqual(thd.thd_db(sine(h2=1e-3, h3=10 ** -3.3), 4), want, delta=0.01)
        # twice the distortion amplitude is 6 dB more, not 3
        self.assertAlmostEqual(thd.thd_db(sine(h2=2e-3), 4) - thd.thd_db(sine(h2=1e-3), 4),
                               20 * math.log10(2), delta=0.01)

    def test_cycle_count_matters(self):
        # told 2 cycles of a 4-cycle record, it finds no fundamental on bin 2
        with self.assertRaises(thd.ThdError):
            thd.thd_db(sine(h2=1e-3), 2)

    def test_harmonic_larger_than_fundamental(self):
        self.assertAlmostEqual(thd.thd_db(sine(h2=2.0), 4), 20 * math.log10(2), delta=0.01)

    def test_garbled_or_short_fails(self):
        x = sine()
        x[100] = float("nan")
        with self.assertRaises(thd.ThdError):
            thd.thd_db(x, 4)
        with self.assertRaises(thd.ThdError):
            thd.thd_db(sine()[:40], 4)
        with self.assertRaises(thd.ThdError):
            thd.thd_db(sine(), 2.5)

    def test_cli(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "rec.dat")
            with open(p, "w") as f:
                f.write("time out\n")
                for k, v in enumerate(sine(h2=1e-3)):
                    f.write(f"{k * 1e-7:.6e} {v:.12f}\n")
            r = subprocess.run([sys.executable, SCRIPT, p, "4"], capture_output=True, text=True)
            self.assertEqual(r.returncode, 0)
            self.assertIn("thd_db = -60.00", r.stdout)
        for bad in (os.path.join(CASES, "thd_garbled.dat"), os.path.join(CASES, "thd_none.dat")):
            r = subprocess.run([sys.executable, SCRIPT, bad, "1"], capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)
            self.assertNotIn("thd_db", r.stdout)


class ModelThd(unittest.TestCase):
    """The model's sine with a hand-over 0.5 V above VDD/2 (crossed at 30 and 150 degrees), BUS driven
    straight and both sides alike but for their offsets: the only distortion is the offset step."""

    P = {"VDD": 3.3, "RSRC": 1.0, "RESD": 1.0, "GN_SW": 5e-4, "VTN_SW": 1.0, "GP_SW": 2e-4,
         "VTP_SW": 0.6, "CIN": 1e-18, "GM_P": 130e-6, "GM_N": 130e-6, "VOS_P": 0.0, "VOS_N": 0.0,
         "VHO": 2.15, "VHW": 1e-4, "SR_UP_P": 3e6, "SR_DN_P": 3e6, "SR_UP_N": 3e6, "SR_DN_N": 3e6,
         "CC": 4e-12, "FZ_P": 7e6, "FP_P": 30e6, "FZ_N": 7e6, "FP_N": 30e6, "K": 3, "DT": 0.5}
    F0, NCYC = 100e3, 2

    def model_thd(self, step):
        with tempfile.TemporaryDirectory() as d:
            bench.run_model(ROOT, d, dict(self.P, VOS_N=step), "sine_tb", quiet=True,
                            plusparams=[("F0", self.F0), ("NCYC", self.NCYC)])
            s = fit.read_table(os.path.join(d, "model_sine.dat"), 2, min_rows=100)
        return thd.thd_db(s[:, 1], self.NCYC)

    def ideal_thd(self, step):
        ph = 2 * math.pi * np.arange(self.NCYC * 1000) / 1000
        v = 1.65 + np.sin(ph)
        return thd.thd_db(v + step * (v > self.P["VHO"]), self.NCYC)

    def test_offset_step_sets_thd(self):
        # 2 mV of step: -63.2 dB, within 0.5 dB of the ideal waveform's
        self.assertAlmostEqual(self.model_thd(2e-3), self.ideal_thd(2e-3), delta=0.5)

    def test_no_step_no_distortion(self):
        self.assertLess(self.model_thd(0.0), -100.0)


if __name__ == "__main__":
    unittest.main()

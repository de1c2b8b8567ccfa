"""ZEBIN model fit: tests of model/fit.py, model/bench.py and model/zebin.sv

Known answers from tests/cases/model_*.dat (written by tests/cases/model_cases.py) and from closed
forms, both orders wherever a worst or a best is picked, and missing or garbled inputs, which must
fail. The model itself runs in Icarus on tests/cases/model_tb.sv with parameters of its own.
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

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


class Switch(unittest.TestCase):
    def test_known_law(self):
        d = fit.read_table(case("model_ron.dat"), 4)
        sw = fit.fit_switch(d[:, 1], d[:, 3], 3.3)
        self.assertAlmostEqual(sw["vtn"], 1.0, delta=0.011)
        self.assertAlmostEqual(sw["vtp"], 0.6, delta=0.011)
        self.assertAlmostEqual(sw["gn"] / 5e-4, 1.0, delta=0.02)
        self.assertAlmostEqual(sw["gp"] / 2e-4, 1.0, delta=0.02)
        self.assertLess(sw["err"], 0.01)

    def test_sides_not_swapped(self):
        # the n side conducts at 0 V: at 0.1 V the conductance is 5e-4 x 2.2
        g = fit.switch_conductance(0.1, 3.3, 5e-4, 1.0, 2e-4, 0.6)
        self.assertAlmostEqual(float(g), 1.1e-3, places=9)

    def test_too_few_points_fail(self):
        with self.assertRaises(fit.FitError):
            fit.fit_switch([0.1, 0.2], [1e3, 1e3], 3.3)


class Handover(unittest.TestCase):
    def test_known_crossing(self):
        d = fit.read_table(case("model_sel.dat"), 4)
        self.assertAlmostEqual(fit.handover(d[:, 0], d[:, 1]), 2.30, delta=1e-3)
        self.assertAlmostEqual(fit.handover(d[:, 0], d[:, 2]), 2.31, delta=1e-3)

    def test_width(self):
        # tanh(x/0.02) from -0.8 to +0.8 of its swing: 2 atanh(0.8) 0.02 = 43.9 mV, over 4.39
        d = fit.read_table(case("model_sel.dat"), 4)
        self.assertAlmostEqual(fit.handover_width(d[:, 0], d[:, 1], 2.3), 0.0439 / 4.39, delta=0.002)

    def test_no_crossing_fails(self):
        cm = np.arange(0.1, 3.2, 0.01)
        with self.assertRaises(fit.FitError):
            fit.handover(cm, -np.ones_like(cm))

    def test_side_means_either_order(self):
        cm = np.array([0.2, 1.0, 2.5, 3.0])
        p, n = fit.side_means(cm, [1.0, 3.0, 10.0, 20.0], 2.0)
        self.assertEqual((p, n), (2.0, 15.0))
        p, n = fit.side_means(cm[::-1], [20.0, 10.0, 3.0, 1.0], 2.0)
        self.assertEqual((p, n), (2.0, 15.0))


class Loop(unittest.TestCase):
    T = np.arange(1e-9, 400e-9, 1e-9)

    def test_two_pole(self):
        d = fit.read_table(case("model_loop.dat"), 3)
        lp = fit.loop_figures(*d.T)
        # |T| = 1 at f^2 (1 + f^2/p2^2) = gbw^2; pm = 90 - atan(ugf/p2)
        x = (-1 + math.sqrt(1 + 4 * (5e6 / 15e6) ** 2)) / 2
        ugf = 15e6 * math.sqrt(x)
        self.assertAlmostEqual(lp["ugf"] / ugf, 1.0, delta=0.003)
        self.assertAlmostEqual(lp["pm"], 90 - math.degrees(math.atan(ugf / 15e6)), delta=0.2)
        self.assertAlmostEqual(lp["p2"] / 15e6, 1.0, delta=0.02)
        self.assertAlmostEqual(fit.low_gbw(*d.T) / 5e6, 1.0, delta=0.001)

    def test_no_gain_fails(self):
        d = fit.read_table(case("model_loop.dat"), 3)
        with self.assertRaises(fit.FitError):
            fit.loop_figures(d[:, 0], d[:, 1] - 200, d[:, 2])

    def test_one_pole_step(self):
        # a zero on the pole leaves gbw/s: 1 - exp(-2 pi gbw t)
        t = np.array([10e-9, 50e-9])
        y = fit.closed_loop_step(t, 5e6, 20e6, 20e6, 1)
        self.assertTrue(np.allclose(y, 1 - np.exp(-2 * math.pi * 5e6 * t), atol=1e-9))

    def test_critically_damped_step(self):
        # gbw/(s (1 + s/wp)) with wp = 4 wg, no zero: 1 - (1 + wn t) exp(-wn t), wn = 2 wg
        wn = 2 * 2 * math.pi * 5e6
        y = fit.closed_loop_step(self.T, 5e6, 1e15, 20e6, 1)
        self.assertTrue(np.allclose(y, 1 - (1 + wn * self.T) * np.exp(-wn * self.T), atol=1e-6))

    def test_zero_leads_and_poles_lag(self):
        # a lower zero speeds the first edge, more poles slow it
        t = np.array([30e-9])
        base = fit.closed_loop_step(t, 5e6, 8e6, 30e6, 3)
        self.assertGreater(fit.closed_loop_step(t, 5e6, 4e6, 30e6, 3)[0], base[0] + 0.02)
        self.assertLess(fit.closed_loop_step(t, 5e6, 8e6, 30e6, 5)[0], base[0] - 0.02)

    def test_step_fit_recovers_zero_and_pole(self):
        y = fit.closed_loop_step(self.T, 5e6, 7e6, 28e6, 4)
        lf = fit.fit_loop_step(self.T, y, 5e6, 4, 0.025, starts=3)
        self.assertAlmostEqual(lf["fz"] / 7e6, 1.0, delta=0.01)
        self.assertAlmostEqual(lf["fp"] / 28e6, 1.0, delta=0.01)
        self.assertLess(lf["err"], 1e-3)

    def test_order_picked_either_way(self):
        # each side's step from its own loop; the pole count of least cost is the true one, 2 or 4
        t = self.T[::4]
        for k, fz, fp in ((2, 5e6, 12e6), (4, 7e6, 28e6)):
            steps = {"p": (t, fit.closed_loop_step(t, 5e6, fz, fp, k), 5e6),
                     "n": (t, fit.closed_loop_step(t, 6e6, 0.9 * fz, 0.8 * fp, k), 6e6)}
            got, fits = fit.fit_loop_order(steps, 0.025, kmax=4, starts=2)
            self.assertEqual(got, k)
            self.assertAlmostEqual(fits["n"]["fp"] / (0.8 * fp), 1.0, delta=0.01)
            self.assertAlmostEqual(fits["p"]["fz"] / fz, 1.0, delta=0.01)

    def test_unsettled_step_fails(self):
        y = fit.closed_loop_step(self.T, 5e6, 7e6, 28e6, 4)
        with self.assertRaises(fit.FitError):
            fit.fit_loop_step(self.T, 0.9 * y, 5e6, 4, 0.025, starts=1)
        with self.assertRaises(fit.FitError):
            fit.fit_loop_step(self.T, y, 5e6, 4, 0.0, starts=1)
        with self.assertRaises(fit.FitError):
            fit.fit_loop_order({}, 0.025)


class TimeDomain(unittest.TestCase):
    def test_settle_both_edges(self):
        d = fit.read_table(case("model_step.dat"), 3)
        t_up = fit.settle_time(d[:, 0], d[:, 2], 0.5e-6, 1.9e-6, 0.5e-3)
        t_dn = fit.settle_time(d[:, 0], d[:, 2], 2.0e-6, 3.4e-6, 0.5e-3)
        want = 30e-9 * math.log(0.5 / 0.5e-3)
        self.assertAlmostEqual(t_up / want, 1.0, delta=0.002)
        self.assertAlmostEqual(t_dn / want, 1.0, delta=0.002)
        # a window that begins on the wrong edge finds no step
        with self.assertRaises(fit.FitError):
            fit.settle_time(d[:, 0], d[:, 2], 1.0e-6, 1.9e-6, 0.5e-3)

    def test_slew_sign(self):
        t = np.arange(0, 2e-6, 1e-9)
        up = np.clip((t - 0.5e-6) * 4e6, 0, 0.5)
        self.assertAlmostEqual(fit.slew_rate(t, up, 0.5e-6, 1.5e-6) / 4e6, 1.0, delta=0.01)
        self.assertAlmostEqual(fit.slew_rate(t, -up, 0.5e-6, 1.5e-6) / -4e6, 1.0, delta=0.01)

    def test_overshoot_both_ways(self):
        # second order, damping 0.5: 16.3 % over a 20 mV step, up or down; a first-order step: none
        t = np.arange(0, 2e-6, 0.5e-9)
        z, wn = 0.5, 2 * math.pi * 10e6
        x = np.clip(t - 0.5e-6, 0, None)
        wd = wn * math.sqrt(1 - z * z)
        y = 1 - np.exp(-z * wn * x) * (np.cos(wd * x) + z / math.sqrt(1 - z * z) * np.sin(wd * x))
        want = 20e-3 * math.exp(-math.pi * z / math.sqrt(1 - z * z))
        self.assertAlmostEqual(fit.overshoot(t, 1.0 + 20e-3 * y, 0.5e-6, 1.9e-6) / want, 1.0, delta=0.01)
        self.assertAlmostEqual(fit.overshoot(t, 1.0 - 20e-3 * y, 0.5e-6, 1.9e-6) / want, 1.0, delta=0.01)
        lag = 1.0 + 20e-3 * (1 - np.exp(-x / 30e-9))
        self.assertEqual(fit.overshoot(t, lag, 0.5e-6, 1.9e-6), 0.0)
        with self.assertRaises(fit.FitError):
            fit.overshoot(t, np.ones_like(t), 0.5e-6, 1.9e-6)
        with self.assertRaises(fit.FitError):
            fit.overshoot(t, lag, 0.5e-6, 2.5e-6)

    def test_input_tau(self):
        self.assertAlmostEqual(fit.input_tau(-math.atan(2 * math.pi * 1e6 * 6e-9), 1e6), 6e-9, places=15)
        with self.assertRaises(fit.FitError):
            fit.input_tau(0.04, 1e6)

    def test_worst_error_either_order(self):
        self.assertEqual(fit.worst_error_pct([110, 100], [100, 100]), (10.0, 0))
        self.assertEqual(fit.worst_error_pct([100, 110], [100, 100]), (10.0, 1))
        # relative to the transistor's time, not the model's
        self.assertAlmostEqual(fit.worst_error_pct([200], [100])[0], 100.0)
        with self.assertRaises(fit.FitError):
            fit.worst_error_pct([100, 0], [100, 100])


class Inputs(unittest.TestCase):
    def test_garbled_table_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(case("model_garbled.dat"), 3)

    def test_missing_table_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(case("model_none.dat"), 3)

    def test_garbled_log_rows_fail(self):
        with self.assertRaises(fit.FitError):
            fit.read_rows("gm_row 0.1 125.5\ngm_row 0.3 x\n", "gm_row", 2)
        with self.assertRaises(fit.FitError):
            fit.read_rows("log: nothing\n", "gm_row", 2)

    def test_bench_without_corner_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        for mode, figure in (("settle", "err_pct"), ("thd", "thd_db")):
            r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py"), mode],
                               cwd=ROOT, env=env, capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)
            self.assertNotIn(figure, r.stdout)

    def test_unfitted_parameter_fails(self):
        p = dict(PARAMS)
        del p["FP_N"]
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(bench.BenchError):
                bench.write_params(os.path.join(tmp, "zebin_params.svh"), p)


# The model's test parameters: unequal by side and direction, so that a swap shows
PARAMS = {"VDD": 3.3, "RSRC": 1.0, "RESD": 1.0, "GN_SW": 5e-4, "VTN_SW": 1.0, "GP_SW": 2e-4,
          "VTP_SW": 0.6, "CIN": 1e-18, "GM_P": 120e-6, "GM_N": 150e-6, "VOS_P": 0.4e-3,
          "VOS_N": -0.7e-3, "VHO": 2.2, "VHW": 0.01, "SR_UP_P": 1e6, "SR_DN_P": 1.5e6, "SR_UP_N": 2e6,
          "SR_DN_N": 2.5e6, "CC": 4e-12, "FZ_P": 7e6, "FP_P": 30e6, "FZ_N": 5e6, "FP_N": 20e6, "K": 3}


def run_model_tb(p, tend=16000.0):
    """Run tests/cases/model_tb.sv on model/zebin.sv with the parameters p; return its record."""
    tmp = tempfile.mkdtemp(prefix="zebin_model_")
    bench.write_params(os.path.join(tmp, "zebin_params.svh"), p)
    vvp = os.path.join(tmp, "model_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", tmp, f"-DZEBIN_VDD={p['VDD']}", "-s", "model_tb",
                    f"-Pmodel_tb.TEND={tend}", "-o", vvp, os.path.join(ROOT, "model", "zebin.sv"),
                    case("model_tb.sv")], check=True, capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", vvp], cwd=tmp, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(r.stdout + r.stderr)
    return fit.read_table(os.path.join(tmp, "model_tb.dat"), 4, min_rows=100)


class Model(unittest.TestCase):
    """model/zebin.sv against its equations, BUS driven straight (RSRC, RESD and CIN tiny)."""

    @classmethod
    def setUpClass(cls):
        cls.d = run_model_tb(PARAMS)

    def at(self, t, col=3):
        return float(np.interp(t, self.d[:, 0], self.d[:, col]))

    def test_offset_by_side(self):
        self.assertAlmostEqual(self.at(1.99e-6) - 1.0, PARAMS["VOS_P"], delta=2e-6)
        self.assertAlmostEqual(self.at(9.99e-6) - 2.92, PARAMS["VOS_N"], delta=2e-6)

    def test_small_step_is_the_fitted_loop(self):
        # 20 mV on each side, well inside the slew limit: the closed loop of gm/(s CC), the zero
        # and K poles of that side
        for t0, side in ((2e-6, "P"), (10e-6, "N")):
            t = np.arange(1e-9, 400e-9, 1e-9)
            v0, v1 = self.at(t0 - 1e-9), self.at(t0 + 1.9e-6)
            y = (np.interp(t0 + t, self.d[:, 0], self.d[:, 3]) - v0) / (v1 - v0)
            gbw = PARAMS[f"GM_{side}"] / (2 * math.pi * PARAMS["CC"])
            want = fit.closed_loop_step(t, gbw, PARAMS[f"FZ_{side}"], PARAMS[f"FP_{side}"], PARAMS["K"])
            self.assertLess(float(np.max(np.abs(y - want))), 0.01, side)

    def test_slew_by_side_and_direction(self):
        # read the ramp's middle: the zero's lead (SR/wz, up to 80 mV) rises at its start and falls at its end
        t, v = self.d[:, 0], self.d[:, 3]
        for t0, key in ((4e-6, "SR_UP_P"), (6e-6, "SR_DN_P"), (12e-6, "SR_DN_N"), (14e-6, "SR_UP_N")):
            sr = abs(fit.slew_rate(t, v, t0, t0 + 1.9e-6, lo=0.3, hi=0.7))
            self.assertAlmostEqual(sr / PARAMS[key], 1.0, delta=0.02, msg=key)

    def test_pin_rc_through_ron(self):
        # BUS after a 20 mV step at 1.0 V: tau = CIN (RSRC + RESD + Ron(1.0 V))
        p = dict(PARAMS, RSRC=10e3, RESD=3e3, CIN=1e-12)
        d = run_model_tb(p, tend=2600.0)
        ron = 1 / (1e-7 + 5e-4 * (3.3 - 1.0 - 1.0) + 2e-4 * (1.0 - 0.6))
        tau = 1e-12 * (13e3 + ron)
        t = np.arange(1e-9, 100e-9, 1e-9)
        y = (np.interp(2e-6 + t, d[:, 0], d[:, 2]) - 1.0) / 0.02
        self.assertLess(float(np.max(np.abs(y - (1 - np.exp(-t / tau))))), 0.01)

    def test_pole_count_out_of_range_fails(self):
        with self.assertRaises(RuntimeError):
            run_model_tb(dict(PARAMS, K=9), tend=10.0)


if __name__ == "__main__":
    unittest.main()

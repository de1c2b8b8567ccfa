"""ZEBIN model fit: tests of model/fit.py and model/bench.py

Known answers from tests/cases/model_*.dat (written by tests/cases/model_cases.py), both orders
wherever a worst is picked, and missing or garbled inputs, which must fail.
"""
import math
import os
import subprocess
import sys
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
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

    def test_step_fit_recovers_response(self):
        t = np.arange(1e-9, 400e-9, 1e-9)
        y = fit.closed_loop_step(t, 5e6, 8e6, [13e6, 26e6, 30e6])
        lf = fit.fit_loop_step(t, y, 5e6, starts=4)
        self.assertLess(lf["err"], 0.005)
        # the fitted loop settles as the true one to 0.1 % (its tail)
        ym = fit.closed_loop_step(t, 5e6, lf["fz"], [lf["p2"], lf["p3"], lf["p4"]])
        ts = fit.settle_time(t, y, t[0], t[-1], 1e-3)
        tm = fit.settle_time(t, ym, t[0], t[-1], 1e-3)
        self.assertAlmostEqual(tm / ts, 1.0, delta=0.03)

    def test_step_zero_cancels_its_pole(self):
        # a zero on a pole leaves the loop as it was; off by a factor of 2 it does not
        t = np.arange(1e-9, 400e-9, 1e-9)
        y0 = fit.closed_loop_step(t, 5e6, 8e6, [13e6, 26e6, 30e6])
        y1 = fit.closed_loop_step(t, 5e6, 8e6, [13e6, 26e6, 30e6, 14e6], zeros=[14e6])
        y2 = fit.closed_loop_step(t, 5e6, 8e6, [13e6, 26e6, 30e6, 14e6], zeros=[28e6])
        self.assertLess(np.max(np.abs(y1 - y0)), 1e-9)
        self.assertGreater(np.max(np.abs(y2 - y0)), 0.005)

    def test_step_doublet_lags(self):
        # the summing mirror's doublet (pole at f, zero at 2f) slows the first edge; swapped, it speeds it
        t = np.array([10e-9, 20e-9])
        y0 = fit.closed_loop_step(t, 5e6, 1e12, [1e12, 1e12, 1e12])
        lag = fit.closed_loop_step(t, 5e6, 1e12, [1e12, 1e12, 1e12, 14e6], zeros=[28e6])
        lead = fit.closed_loop_step(t, 5e6, 1e12, [1e12, 1e12, 1e12, 28e6], zeros=[14e6])
        self.assertTrue(np.all(lag < y0 - 0.002))
        self.assertTrue(np.all(lead > y0 + 0.002))

    def test_one_pole_step(self):
        # gbw with poles far out: 1 - exp(-2 pi gbw t)
        t = np.array([10e-9, 50e-9])
        y = fit.closed_loop_step(t, 5e6, 1e12, [1e12, 1e12, 1e12])
        self.assertTrue(np.allclose(y, 1 - np.exp(-2 * math.pi * 5e6 * t), atol=1e-4))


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

    def test_input_tau(self):
        self.assertAlmostEqual(fit.input_tau(-math.atan(2 * math.pi * 1e6 * 6e-9), 1e6), 6e-9, places=15)
        with self.assertRaises(fit.FitError):
            fit.input_tau(0.04, 1e6)

    def test_flip_time(self):
        t = np.arange(0, 2e-6, 1e-9)
        d = 2.0 - (t > 0.5e-6) * (t - 0.5e-6) * 1e7
        self.assertAlmostEqual(fit.first_fall(t, d, 0.5e-6), 200e-9, delta=1e-10)
        with self.assertRaises(fit.FitError):
            fit.first_fall(t, np.ones_like(t), 0.5e-6)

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
        r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py"), "settle"],
                           cwd=ROOT, env=env, capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("err_pct", r.stdout)


class SelectionCell(unittest.TestCase):
    NUT = 0.0335

    def test_sinks_from_output(self):
        # a cell's sinks, saturated: half the tail (7.6 uA) at one gate, the whole tail at the next
        i1 = float(fit.diode_current(1.267, 40e-6, 0.63, self.NUT))
        i2 = float(fit.diode_current(1.52, 40e-6, 0.63, self.NUT))
        self.assertAlmostEqual(i2 / i1, 2.0, delta=0.3)
        m = fit.fit_diode(1.267, i1, 1.52, i2, self.NUT)
        self.assertAlmostEqual(m["vt"], 0.63, delta=1e-3)
        self.assertAlmostEqual(m["b"] / 40e-6, 1.0, delta=0.01)

    def test_clamp_known_law(self):
        # a clamp with its gate drive 2.02 V over the drain's zero: 0.5 uA at 2.03 V, 3 uA at 1.93 V
        def clamp(v):
            return float(fit.diode_current(-v, 500e-6, -2.02, self.NUT))
        c = fit.fit_clamp(2.03, clamp(2.03), 1.93, clamp(1.93), self.NUT)
        self.assertAlmostEqual(c["vcl"], 2.02, delta=1e-3)
        self.assertAlmostEqual(c["b"] / 500e-6, 1.0, delta=0.01)
        # more current at the higher drain passes nothing through a follower: it fails, in either order
        with self.assertRaises(fit.FitError):
            fit.fit_clamp(1.93, clamp(1.93), 2.03, clamp(2.03), self.NUT)
        with self.assertRaises(fit.FitError):
            fit.fit_clamp(2.03, clamp(1.93), 1.93, clamp(2.03), self.NUT)

    def test_charge_capacitance(self):
        # 5 uA decaying in 20 ns into 0.42 pF: the node rises by 5u x 20n / 0.42p = 238 mV
        t = np.arange(0, 200e-9, 0.05e-9)
        i = 5e-6 * np.exp(-t / 20e-9)
        v = 0.92 + 5e-6 * 20e-9 * (1 - np.exp(-t / 20e-9)) / 0.42e-12
        self.assertAlmostEqual(fit.charge_capacitance(t, i, v, 0.0, 100e-9) / 0.42e-12, 1.0, delta=0.002)
        # a current that runs against the node's change, or a window without points, fails
        with self.assertRaises(fit.FitError):
            fit.charge_capacitance(t, -i, v, 0.0, 100e-9)
        with self.assertRaises(fit.FitError):
            fit.charge_capacitance(t, i, v, 300e-9, 400e-9)

    def test_fall_capacitance(self):
        # 8 uA into 100 fF after t0 = 1 us: 80 mV/ns down to a clamp 0.4 V lower, then flat
        t = np.arange(0, 2e-6, 0.1e-9)
        v = 2.3 - np.clip(t - 1e-6, 0, 5e-9) * 8e7
        self.assertAlmostEqual(fit.fall_capacitance(t, v, 1e-6, 8e-6) / 100e-15, 1.0, delta=0.01)
        # a node that rises, or no current, fails; a window outside the run fails
        with self.assertRaises(fit.FitError):
            fit.fall_capacitance(t, 4.6 - v, 1e-6, 8e-6)
        with self.assertRaises(fit.FitError):
            fit.fall_capacitance(t, v, 1e-6, 0.0)
        with self.assertRaises(fit.FitError):
            fit.fall_capacitance(t, v, 3e-6, 8e-6)

    def test_sink_triode_below_saturation(self):
        # a drain below the overdrive passes less than the saturated current, none at 0 V
        self.assertLess(float(fit.sink_current(1.27, 0.2, 60e-6, 0.75, self.NUT)),
                        0.7 * float(fit.sink_current(1.27, 2.0, 60e-6, 0.75, self.NUT)))
        self.assertAlmostEqual(float(fit.sink_current(1.27, 0.0, 60e-6, 0.75, self.NUT)), 0.0, places=15)

    def test_diode_known_law(self):
        i1 = float(fit.diode_current(0.80, 480e-6, 0.62, self.NUT))
        i2 = float(fit.diode_current(0.88, 480e-6, 0.62, self.NUT))
        m = fit.fit_diode(0.80, i1, 0.88, i2, self.NUT)
        self.assertAlmostEqual(m["vt"], 0.62, delta=1e-3)
        self.assertAlmostEqual(m["b"] / 480e-6, 1.0, delta=0.01)
        # the points in the other order fail
        with self.assertRaises(fit.FitError):
            fit.fit_diode(0.88, i2, 0.80, i1, self.NUT)

    def test_cascode_from_two_levels(self):
        # the fold cascode: IF - IT_P/2 at the node's level, IF with the node 40 mV under it (drive = -ef)
        i_lvl = float(fit.diode_current(0.0, 2.0e-3, -0.065, self.NUT))
        i_off = float(fit.diode_current(0.040, 2.0e-3, -0.065, self.NUT))
        self.assertAlmostEqual(i_off / i_lvl, 2.0, delta=0.3)
        m = fit.fit_diode(0.0, i_lvl, 0.040, i_off, self.NUT)
        self.assertAlmostEqual(m["vt"], -0.065, delta=1e-3)
        self.assertAlmostEqual(m["b"] / 2.0e-3, 1.0, delta=0.01)
        # a node that rose with its p device off (sign swapped) fails
        with self.assertRaises(fit.FitError):
            fit.fit_diode(0.0, i_lvl, -0.040, i_off, self.NUT)

    def test_ramp_capacitance_either_way(self):
        # 0.5 uA into 100 fF: 5 mV/ns, up or down
        t = np.arange(0, 1e-6, 1e-9)
        v = 0.2 + np.clip(t - 0.1e-6, 0, 0.4e-6) * 5e6
        self.assertAlmostEqual(fit.ramp_capacitance(t, v, 0.1e-6, 0.9e-6, 0.5e-6) / 100e-15, 1.0, delta=0.01)
        self.assertAlmostEqual(fit.ramp_capacitance(t, -v, 0.1e-6, 0.9e-6, 0.5e-6) / 100e-15, 1.0, delta=0.01)
        with self.assertRaises(fit.FitError):
            fit.ramp_capacitance(t, v, 0.1e-6, 0.9e-6, 0.0)
        with self.assertRaises(fit.FitError):
            fit.ramp_capacitance(t, np.full_like(t, 0.2), 0.1e-6, 0.9e-6, 0.5e-6)

    def test_decay_time(self):
        # 250 ns: e^-1 after 250 ns; a rise or a sign change fails
        self.assertAlmostEqual(fit.decay_time(0.0, 0.9, 250e-9, 0.9 / math.e), 250e-9, delta=1e-12)
        with self.assertRaises(fit.FitError):
            fit.decay_time(0.0, 0.3, 250e-9, 0.9)
        with self.assertRaises(fit.FitError):
            fit.decay_time(0.0, 0.9, 250e-9, -0.1)

    def test_step_fit_keeps_fixed_pole(self):
        # the n side's loop with its mirror's pole known: the fit leaves that pole to the caller
        t = np.arange(1e-9, 400e-9, 1e-9)
        y = fit.closed_loop_step(t, 5e6, 8e6, [20e6, 26e6, 40e6, 30e6])
        lf = fit.fit_loop_step(t, y, 5e6, starts=4, fixed=[30e6])
        self.assertLess(lf["err"], 0.005)
        ym = fit.closed_loop_step(t, 5e6, lf["fz"], [lf["p2"], lf["p3"], lf["p4"], 30e6])
        self.assertLess(float(np.max(np.abs(ym - y))), 0.005)


class Header(unittest.TestCase):
    def test_temperature(self):
        import tempfile
        sys.path.insert(0, os.path.join(ROOT, "model"))
        import bench
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "header.spice")
            with open(path, "w") as f:
                f.write("* ss\n.option seed=1\n.temp -40\n.param vdd=3.0\n")
            self.assertEqual(bench.temperature(path), -40.0)
            with open(path, "w") as f:
                f.write("* no temperature\n.param vdd=3.0\n")
            with self.assertRaises(bench.BenchError):
                bench.temperature(path)


if __name__ == "__main__":
    unittest.main()

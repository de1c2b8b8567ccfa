"""ZEBIN datasheet curves: tests of scripts/curves.py's readers

Known answers from the cases in tests/cases/curves/, both orders where a worst is picked, and
missing or garbled inputs, which must fail. matplotlib is not needed: only the readers are tested.
"""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import curves  # noqa: E402

CASES = os.path.join(HERE, "cases", "curves")
SCRIPT = os.path.join(HERE, "..", "scripts", "curves.py")


def case(name):
    return os.path.join(CASES, name)


def read(path):
    with open(path) as f:
        return f.read()


def write(path, text):
    with open(path, "w") as f:
        f.write(text)


def assert_broken(test, bench, reader, edit):
    """Copy a bench's case, edit its runs' folder and check that the reader fails."""
    with tempfile.TemporaryDirectory() as tmp:
        shutil.copytree(os.path.join(CASES, bench), os.path.join(tmp, bench))
        edit(os.path.join(tmp, bench, "spec", bench))
        with test.assertRaises(curves.CurveError):
            reader(tmp)


class GmLog(unittest.TestCase):
    def test_known_points(self):
        self.assertEqual(curves.read_gm_log(case("gm_ok.log")),
                         [(0.1, 120.5), (0.15, 125.0), (0.2, 130.0)])

    def test_coarse_then_fine_pass_sorted(self):
        self.assertEqual(curves.read_gm_log(case("gm_two_pass.log")),
                         [(0.1, 120.0), (0.2, 130.0), (0.21, 110.0), (0.25, 90.0), (0.3, 128.0),
                          (0.4, 126.0)])

    def test_third_pass_or_fine_outside_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "3 passes"):
            curves.read_gm_log(case("gm_three_pass.log"))
        with self.assertRaisesRegex(curves.CurveError, "outside the coarse"):
            curves.read_gm_log(case("gm_fine_outside.log"))

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "garbled gm line"):
            curves.read_gm_log(case("gm_garbled.log"))

    def test_unfinished_sweep_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "ripple_pct"):
            curves.read_gm_log(case("gm_unfinished.log"))

    def test_missing_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "missing"):
            curves.read_gm_log(case("no_such.log"))


class Table(unittest.TestCase):
    NAMES = ["frequency", "tdb", "tph"]

    def test_known_columns(self):
        t = curves.read_table(case("pm_loop.txt"), self.NAMES)
        self.assertEqual(t["frequency"], [1.0, 1e6, 1e7])
        self.assertEqual(t["tdb"], [120.0, 10.0, -5.0])
        self.assertEqual(t["tph"], [-30.0, -95.0, -120.0])

    def test_other_header_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "header"):
            curves.read_table(case("pm_loop.txt"), ["frequency", "tph", "tdb"])

    def test_short_row_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "columns"):
            curves.read_table(case("pm_loop_short_row.txt"), self.NAMES)

    def test_nan_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "not finite"):
            curves.read_table(case("pm_loop_nan.txt"), self.NAMES)

    def test_falling_scale_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "not rising"):
            curves.read_table(case("pm_loop_falling.txt"), self.NAMES)


class Figures(unittest.TestCase):
    def test_known_figure(self):
        self.assertEqual(curves.read_figure(case("pm_run.log"), "pm_deg"), 76.961)
        self.assertEqual(curves.read_figure(case("pm_run.log"), "ugf_hz"), 5.6249e6)

    def test_absent_or_repeated_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.read_figure(case("pm_run.log"), "a0_db")
        with self.assertRaises(curves.CurveError):
            curves.read_figure(case("pm_run_twice.log"), "pm_deg")

    def test_least_margin_either_order(self):
        a, b = (("ss", "0.2"), 70.0), (("ff", "vdd-0.2"), 62.6)
        self.assertEqual(curves.least_margin([a, b]), ("ff", "vdd-0.2"))
        self.assertEqual(curves.least_margin([b, a]), ("ff", "vdd-0.2"))
        with self.assertRaises(curves.CurveError):
            curves.least_margin([])


class Settle(unittest.TestCase):
    def test_known_steps(self):
        # six source edges at 1, 4, 5, 8, 9 and 13 us; the measured steps are the 1st, 3rd, 5th, 6th
        steps = curves.settle_steps(case("settle_out.txt"))
        self.assertEqual([round(s[0] * 1e6, 6) for s in steps], [1, 5, 9, 13])
        # OUT at each edge and 2.9 us after it: two rising steps, then two falling ones
        self.assertEqual([(round(s[3], 9), round(s[4], 9)) for s in steps],
                         [(0.2, 0.7), (1.0, 1.4), (2.1, 1.9), (1.9, 1.4)])
        # halfway up the first step's 200 ns ramp, which starts 100 ns after the edge
        self.assertAlmostEqual(curves.interp(steps[0][1], steps[0][2], 200e-9), 0.45, places=9)

    def test_five_edges_fail(self):
        with tempfile.TemporaryDirectory() as tmp:
            lines = read(case("settle_out.txt")).splitlines()
            path = os.path.join(tmp, "settle_out.txt")
            write(path, "\n".join(lines[:22]) + "\n")        # ends before the sixth edge
            with self.assertRaisesRegex(curves.CurveError, "5 source edges"):
                curves.settle_steps(path)


class Leak(unittest.TestCase):
    def test_known_holds(self):
        t = [0, 1, 2, 3, 4, 5, 6, 7]
        cur = [9e-9, 1e-9, -3e-9, 2e-9, 9e-9, -1e-9, 4e-9, 9e-9]
        src = [0.0, 0.5, 0.5, 0.5, 0.0, 1.0, 1.0, 0.0]
        win = [0, 1, 1, 1, 0, 1, 1, 0]
        self.assertEqual(curves.hold_points(t, cur, src, win), [(0.5, 3e-9), (1.0, 4e-9)])

    def test_no_window_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.hold_points([0, 1], [1e-9, 1e-9], [0, 0], [0, 0])


class Offset(unittest.TestCase):
    def test_known_samples_and_sigma(self):
        data = curves.offset_data(CASES)
        self.assertEqual(data["0.2"], ([-1.0, 1.5], 1.25))
        self.assertEqual(data["vdd_2"], ([0.25, -2.0], 1.125))
        self.assertEqual(data["vdd-0.2"], ([3.0, -0.5], 1.75))

    def _broken(self, edit):
        with tempfile.TemporaryDirectory() as tmp:
            shutil.copytree(os.path.join(CASES, "offset"), os.path.join(tmp, "offset"))
            edit(os.path.join(tmp, "offset"))
            with self.assertRaises(curves.CurveError):
                curves.offset_data(tmp)

    def test_missing_sample_fails(self):
        self._broken(lambda d: shutil.rmtree(os.path.join(d, "spec", "offset",
                                                          "tt_cm_vdd_2_sample_2")))

    def test_missing_sigma_row_fails(self):
        def edit(d):
            p = os.path.join(d, "spec", "values.csv")
            write(p, "\n".join(read(p).splitlines()[:-1]) + "\n")
        self._broken(edit)

    def test_schematic_core_fails(self):
        def edit(d):
            os.rename(os.path.join(d, "netlists", "zebin_core.spice"),
                      os.path.join(d, "netlists", "zebin_core.schematic.spice"))
        self._broken(edit)

    def test_garbled_log_fails(self):
        def edit(d):
            p = os.path.join(d, "spec", "offset", "tt_cm_0.2_sample_1", "run.log")
            write(p, "vos_mv = -1.0x\n")
        self._broken(edit)


class Noise(unittest.TestCase):
    def test_known_densities_and_figures(self):
        data = curves.noise_data(CASES)
        tab, out_uv, bw = data["ss_3v0_m40"]
        self.assertEqual(tab["frequency"], [1.0, 1e3, 1e6])
        self.assertEqual(tab["onoise_spectrum"], [2e-6, 2e-7, 2e-8])
        self.assertEqual((out_uv, bw), (132.5, 12.25))
        self.assertEqual(data["tt"][1:], (131.5, 11.25))
        self.assertEqual(data["ff_3v6_85"][0]["onoise_spectrum"][0], 3e-6)

    def _broken(self, edit):
        assert_broken(self, "noise", curves.noise_data, edit)

    def test_missing_corner_fails(self):
        self._broken(lambda d: shutil.rmtree(os.path.join(d, "ff_3v6_85")))

    def test_missing_density_fails(self):
        self._broken(lambda d: os.remove(os.path.join(d, "tt", "noise_density.txt")))

    def test_garbled_density_fails(self):
        def edit(d):
            p = os.path.join(d, "tt", "noise_density.txt")
            write(p, read(p).replace("1.0000000000e-06", "1.0e-06x"))
        self._broken(edit)

    def test_missing_figure_fails(self):
        self._broken(lambda d: write(os.path.join(d, "ss_3v0_m40", "run.log"), "out_uv = 132.5\n"))


class Psrr(unittest.TestCase):
    def test_tt_then_least_common_mode_of_each_corner(self):
        got = curves.psrr_data(CASES)
        self.assertEqual([(c[0], c[3]) for c in got],
                         [("tt, cm = 0.2 V", 50.0), ("tt, cm = VDD/2", 40.0),
                          ("tt, cm = VDD-0.2 V", 45.0),
                          # ss is least at its last common mode, ff at its first
                          ("ss, cm = VDD-0.2 V (least at 1 MHz)", 33.0),
                          ("ff, cm = 0.2 V (least at 1 MHz)", 31.0)])
        self.assertEqual(got[4][2], {"frequency": [100.0, 1e6], "rej": [80.0, 31.0]})

    def _broken(self, edit):
        assert_broken(self, "psrr", curves.psrr_data, edit)

    def test_missing_common_mode_fails(self):
        self._broken(lambda d: shutil.rmtree(os.path.join(d, "ss_3v0_m40_cm_vdd_2")))

    def test_garbled_figure_fails(self):
        self._broken(lambda d: write(os.path.join(d, "tt_cm_0.2", "run.log"),
                                     "psrr_1mhz_db = 5O\n"))

    def test_other_header_fails(self):
        def edit(d):
            p = os.path.join(d, "ff_3v6_85_cm_0.2", "psrr_curve.txt")
            write(p, read(p).replace("rej", "psrr"))
        self._broken(edit)


class Command(unittest.TestCase):
    def test_missing_runs_fail(self):
        with tempfile.TemporaryDirectory() as tmp:
            res = subprocess.run([sys.executable, SCRIPT, os.path.join(tmp, "none"), tmp],
                                 capture_output=True, text=True)
            self.assertEqual(res.returncode, 1)
            self.assertIn("was make curves run", res.stderr)
            self.assertEqual(os.listdir(tmp), [])


if __name__ == "__main__":
    unittest.main()

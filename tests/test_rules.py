# Tests of scripts/rules.py
#
# Run: $PYTHON_EXE -m unittest discover -s tests -p 'test_rules.py'   (klayout's Python module)
# Each case writes its own GDS with klayout.db into a temporary folder, runs the script on it and
# compares the "name = value" lines with the answer that the drawn distances give.
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

# Import klayout unguarded: a Python without it must fail here, not skip.
import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "rules.py")

# GDS layer/datatype pairs, typed from the kit's layer table
LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nsd": (7, 0), "nsd_block": (7, 21), "nwell": (31, 0),
    "pwell_block": (46, 21), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0),
    "m5": (67, 0), "tm2": (134, 0), "ind": (27, 0),
}
NAMES = ["lub_nplus_areas", "lub_violations", "lub_worst_um"] + [
    f"{r}_{k}" for r in ("m1_wide", "m1_10um", "m25_wide", "m25_10um", "tm2_wide")
    for k in ("lines", "violations", "worst_um")]


def tie(x1, y1, x2, y2):
    # a ptap: Activ under pSD, pSD over by 0.2 um
    return [("activ", x1, y1, x2, y2), ("psd", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def lines(layer, boxes):
    return [(layer,) + b for b in boxes]


class Rules(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def write(self, shapes, name=None, tops=("TOP",)):
        path = os.path.join(self.tmp.name, (name or self.id().split(".")[-1]) + ".gds")
        ly = db.Layout()
        ly.dbu = 0.001
        for top in tops:
            cell = ly.create_cell(top)
            for layer, x1, y1, x2, y2 in shapes:
                cell.shapes(ly.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        ly.write(path)
        return path

    def run_script(self, path, *args, env=None):
        res = subprocess.run([sys.executable, SCRIPT, path, *args], capture_output=True, text=True,
                             env=env, timeout=300)
        return res

    def measure(self, shapes, rc):
        res = self.run_script(self.write(shapes))
        self.assertEqual(res.returncode, rc, res.stdout + res.stderr)
        out = {}
        for line in res.stdout.splitlines():
            m = re.fullmatch(r"(\w+) = (\S+)", line)
            self.assertIsNotNone(m, f"unparsed line: {line!r}")
            out[m.group(1)] = m.group(2)
        self.assertEqual(list(out), NAMES)
        return out

    def assertUm(self, value, expected, tol=0.002):
        self.assertNotEqual(value, "none")
        self.assertLessEqual(abs(float(value) - expected), tol, f"{value} against {expected}")

    # a clean layout with a known figure for every rule
    def test_clean(self):
        r = self.measure(
            tie(0, 0, 2, 10) + [("activ", 5, 2, 15, 8)]
            + lines("m1", [(0, 20, 0.5, 22), (0.75, 20, 0.95, 22)])
            + lines("m3", [(0, 30, 0.5, 32), (0.8, 30, 1.0, 32)])
            + lines("m2", [(0, 40, 12, 52), (12.7, 40, 24.7, 52)])
            + lines("tm2", [(0, 100, 6, 160), (12, 100, 18, 160)]), 0)
        self.assertEqual(r["lub_nplus_areas"], "1")
        self.assertEqual(r["lub_violations"], "0")
        self.assertUm(r["lub_worst_um"], 13.0)
        self.assertEqual(r["m1_wide_lines"], "1")
        self.assertUm(r["m1_wide_worst_um"], 0.25)
        self.assertEqual(r["m1_10um_worst_um"], "none")
        self.assertEqual(r["m1_10um_lines"], "0")
        self.assertEqual(r["m25_wide_lines"], "3")
        self.assertUm(r["m25_wide_worst_um"], 0.30)
        self.assertEqual(r["m25_10um_lines"], "2")
        self.assertUm(r["m25_10um_worst_um"], 0.70)
        self.assertUm(r["tm2_wide_worst_um"], 6.0)
        for k in NAMES:
            if k.endswith("_violations"):
                self.assertEqual(r[k], "0", k)

    # LU.b
    def test_lub_far(self):
        r = self.measure(tie(0, 0, 2, 10) + [("activ", 27, 4, 27.5, 6)], 1)
        self.assertEqual(r["lub_violations"], "1")
        self.assertUm(r["lub_worst_um"], 25.5)

    def test_lub_exactly_20(self):
        r = self.measure(tie(0, 0, 2, 10) + [("activ", 5, 2, 22, 8)], 0)
        self.assertUm(r["lub_worst_um"], 20.0)
        r = self.measure(tie(0, 0, 2, 10) + [("activ", 5, 2, 22.01, 8)], 1)
        self.assertEqual(r["lub_violations"], "1")
        self.assertUm(r["lub_worst_um"], 20.01)

    def test_lub_diagonal_circle(self):
        # 3-4-5 triangle: the far corner is 12 and 16 um off the tie's corner
        r = self.measure(tie(0, 0, 2, 2) + [("activ", 4, 5, 14, 18)], 0)
        self.assertUm(r["lub_worst_um"], 20.0)
        # 20.5 um at 22.5 degrees, inside the kit's octagon but outside the circle
        dx, dy = round(20.5 * math.cos(math.pi / 8), 3), round(20.5 * math.sin(math.pi / 8), 3)
        r = self.measure(tie(0, 0, 2, 2) + [("activ", 5, 2, 2 + dx, 2 + dy)], 1)
        self.assertUm(r["lub_worst_um"], math.hypot(dx, dy))

    def test_lub_not_judged(self):
        # N+ in an NWell, under PWell.block, and Activ under nSD.block: none of them N+ in PWell
        r = self.measure(tie(0, 0, 2, 10) + [
            ("activ", 40, 4, 41, 6), ("nwell", 39, 3, 42, 7),
            ("activ", 50, 4, 51, 6), ("pwell_block", 49, 3, 52, 7),
            ("activ", 60, 4, 61, 6), ("nsd_block", 59, 3, 62, 7)], 0)
        self.assertEqual(r["lub_nplus_areas"], "0")
        self.assertEqual(r["lub_worst_um"], "none")

    def test_lub_tie_in_nwell(self):
        # pSD Activ in an NWell is no substrate tie; nSD marks N+ without changing it
        r = self.measure(tie(0, 0, 2, 10) + [("nwell", -1, -1, 3, 11),
                                              ("activ", 5, 2, 7, 8), ("nsd", 4.8, 1.8, 7.2, 8.2)], 1)
        self.assertEqual(r["lub_nplus_areas"], "1")
        self.assertEqual(r["lub_violations"], "1")
        self.assertEqual(r["lub_worst_um"], "inf")

    def test_lub_worst_either_order(self):
        for right, left in ((15, 25), (25, 15)):
            areas = [("activ", 5, 4, 2 + right, 6), ("activ", -left, 4, -3, 6)]
            for shapes in (areas, areas[::-1]):
                r = self.measure(tie(0, 0, 2, 10) + shapes, 1)
                self.assertEqual(r["lub_nplus_areas"], "2")
                self.assertEqual(r["lub_violations"], "1")
                self.assertUm(r["lub_worst_um"], 25.0)

    # wide-line spaces
    def test_m1_wide(self):
        r = self.measure(lines("m1", [(0, 0, 0.5, 2), (0.7, 0, 0.9, 2)]), 1)
        self.assertEqual(r["m1_wide_violations"], "1")
        self.assertUm(r["m1_wide_worst_um"], 0.20)
        self.assertEqual(r["m25_wide_lines"], "0")

    def test_m3_wide(self):
        r = self.measure(lines("m3", [(0, 0, 0.5, 2), (0.73, 0, 0.93, 2)]), 1)
        self.assertEqual(r["m25_wide_violations"], "1")
        self.assertUm(r["m25_wide_worst_um"], 0.23)
        self.assertEqual(r["m1_wide_lines"], "0")
        # the same on Metal1 passes: 0.22 um there
        r = self.measure(lines("m1", [(0, 0, 0.5, 2), (0.73, 0, 0.93, 2)]), 0)
        self.assertUm(r["m1_wide_worst_um"], 0.23)

    def test_m4_m5_each(self):
        # one close neighbour on Metal4, two on Metal5, each layer on its own
        r = self.measure(lines("m4", [(0, 0, 0.5, 2), (0.73, 0, 0.93, 2)])
                         + lines("m5", [(-0.435, 0, -0.235, 2), (0, 0, 0.5, 2), (0.725, 0, 0.925, 2)]), 1)
        self.assertEqual(r["m25_wide_lines"], "2")
        self.assertEqual(r["m25_wide_violations"], "3")
        self.assertUm(r["m25_wide_worst_um"], 0.225)

    def test_m1_10um(self):
        r = self.measure(lines("m1", [(0, 0, 12, 12), (12.5, 0, 24.5, 12)]), 1)
        self.assertEqual(r["m1_10um_violations"], "1")
        self.assertUm(r["m1_10um_worst_um"], 0.5)
        self.assertEqual(r["m1_wide_violations"], "0")
        self.assertEqual(r["m25_10um_lines"], "0")

    def test_m2_10um(self):
        r = self.measure(lines("m2", [(0, 0, 12, 12), (12.5, 0, 24.5, 12)]), 1)
        self.assertEqual(r["m25_10um_violations"], "1")
        self.assertUm(r["m25_10um_worst_um"], 0.5)
        self.assertEqual(r["m25_wide_violations"], "0")
        # a run of exactly 10 um is not judged by the 10 um rule
        r = self.measure(lines("m2", [(0, 0, 12, 12), (12.5, 2, 24.5, 14)]), 0)
        self.assertEqual(r["m25_10um_worst_um"], "none")

    def test_tm2(self):
        r = self.measure(lines("tm2", [(0, 0, 6, 60), (10, 0, 16, 60)]), 1)
        self.assertEqual(r["tm2_wide_violations"], "1")
        self.assertUm(r["tm2_wide_worst_um"], 4.0)
        # a run of exactly 50 um is not judged
        r = self.measure(lines("tm2", [(0, 0, 6, 60), (10, 10, 16, 110)]), 0)
        self.assertEqual(r["tm2_wide_worst_um"], "none")
        # the kit leaves lines under IND out
        r = self.measure(lines("tm2", [(0, 0, 6, 60), (10, 0, 16, 60)]) + [("ind", -1, -1, 17, 61)], 0)
        self.assertEqual(r["tm2_wide_lines"], "0")

    def test_m1_edges(self):
        # exactly 0.22 um is legal
        r = self.measure(lines("m1", [(0, 0, 0.5, 2), (0.72, 0, 0.92, 2)]), 0)
        self.assertUm(r["m1_wide_worst_um"], 0.22)
        # a run of exactly 1 um is not judged; 1.1 um is
        r = self.measure(lines("m1", [(0, 0, 0.5, 2), (0.7, 1, 0.9, 3)]), 0)
        self.assertEqual(r["m1_wide_lines"], "1")
        self.assertEqual(r["m1_wide_worst_um"], "none")
        r = self.measure(lines("m1", [(0, 0, 0.5, 2), (0.7, 0.9, 0.9, 3)]), 1)
        self.assertUm(r["m1_wide_worst_um"], 0.20)
        # lines exactly 0.3 um wide are narrow: 0.2 um is legal; 0.31 um wide is not
        r = self.measure(lines("m1", [(0, 0, 0.3, 2), (0.5, 0, 0.8, 2)]), 0)
        self.assertEqual(r["m1_wide_lines"], "0")
        self.assertEqual(r["m1_wide_worst_um"], "none")
        r = self.measure(lines("m1", [(0, 0, 0.31, 2), (0.51, 0, 0.81, 2)]), 1)
        self.assertUm(r["m1_wide_worst_um"], 0.20)

    def test_m1_either_order(self):
        # wide then narrow, narrow then wide, across x and across y
        for boxes in ([(0, 0, 0.5, 2), (0.71, 0, 0.91, 2)], [(0, 0, 0.2, 2), (0.41, 0, 0.91, 2)],
                      [(0, 0, 2, 0.5), (0, 0.71, 2, 0.91)], [(0, 0, 2, 0.2), (0, 0.41, 2, 0.91)]):
            r = self.measure(lines("m1", boxes), 1)
            self.assertEqual(r["m1_wide_violations"], "1")
            self.assertUm(r["m1_wide_worst_um"], 0.21)
        # unequal neighbours on the two sides, in both orders
        for left, right in ((0.20, 0.26), (0.26, 0.20)):
            r = self.measure(lines("m1", [(-left - 0.2, 0, -left, 2), (0, 0, 0.5, 2),
                                          (0.5 + right, 0, 0.7 + right, 2)]), 1)
            self.assertEqual(r["m1_wide_violations"], "1")
            self.assertUm(r["m1_wide_worst_um"], 0.20)

    # inputs that must fail
    def test_missing_file(self):
        res = self.run_script(os.path.join(self.tmp.name, "absent.gds"))
        self.assertEqual(res.returncode, 2)

    def test_garbled_file(self):
        path = os.path.join(self.tmp.name, "garbled.gds")
        with open(path, "wb") as f:
            f.write(b"\x00\x06\x00\x02\x02\x58" + b"not a layout\n" * 50)
        self.assertEqual(self.run_script(path).returncode, 2)
        # a real GDS cut in half
        whole = self.write(lines("m1", [(0, 0, 0.5, 2)]), "whole")
        with open(whole, "rb") as f:
            data = f.read()
        with open(path, "wb") as f:
            f.write(data[: len(data) // 2])
        self.assertEqual(self.run_script(path).returncode, 2)

    def test_top_cell(self):
        path = self.write(lines("m1", [(0, 0, 0.5, 2)]), "two_tops", tops=("A", "B"))
        self.assertEqual(self.run_script(path).returncode, 2)
        self.assertEqual(self.run_script(path, "C").returncode, 2)
        self.assertEqual(self.run_script(path, "A").returncode, 0)

    def test_no_kit(self):
        path = self.write(lines("m1", [(0, 0, 0.5, 2)]), "nokit")
        env = dict(os.environ, PDK_ROOT=os.path.join(self.tmp.name, "nokit"))
        self.assertEqual(self.run_script(path, env=env).returncode, 2)


if __name__ == "__main__":
    unittest.main()

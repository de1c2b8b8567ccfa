"""ZEBIN matched caps: tests of scripts/matched_caps.py

A hand-summed netlist, unequal values in both orders, and missing, garbled or incomplete netlists,
which must fail.
"""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import matched_caps as mc  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "matched_caps.py")
KNOWN = os.path.join(HERE, "cases", "matched_caps_known.spice")
GARBLED = os.path.join(HERE, "cases", "matched_caps_garbled.spice")
PAIRS = [("INP", "INM"), ("DNP", "DNM")]


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


class MatchedCaps(unittest.TestCase):
    def test_known_sums(self):
        caps, nets = mc.read(KNOWN)
        # INP: VSS 10 + dnp 3 + dnm 6 (INM excluded); INM: VSS 10 + dnm 3 + dnp 0.5
        self.assertAlmostEqual(mc.to_ground(caps, "INP", "INM"), 19.0, places=9)
        self.assertAlmostEqual(mc.to_ground(caps, "INM", "INP"), 13.5, places=9)
        # two capacitors on one pair of nets add: dnp-VSS 20 + 1
        self.assertAlmostEqual(mc.c(caps, "DNP", "VSS"), 21.0, places=9)
        self.assertAlmostEqual(mc.c(caps, "INM", "INP"), 2.0, places=9)

    def test_known_marks(self):
        caps, nets = mc.read(KNOWN)
        lines, bad = mc.report(caps, nets, PAIRS)
        text = "\n".join(lines)
        self.assertIn("INP/INM         19.000   13.500  UNMATCHED", text)
        # DNP: VSS 21 + INP 3 + INM 0.5; DNM: VSS 10 + INM 3 + INP 6
        self.assertIn("DNP/DNM         24.500   19.000  UNMATCHED", text)
        self.assertIn("INP-DNM 6.000 against INM-DNP 0.500: UNMATCHED", text)
        self.assertIn("INP-DNP 3.000 against INM-DNM 3.000: matched", text)
        self.assertEqual(bad, 3)

    def test_threshold_both_orders(self):
        for x, y in ((10.0, 9.05), (9.05, 10.0), (1.0, 1.45), (1.45, 1.0)):
            self.assertTrue(mc.matched(x, y), (x, y))
        for x, y in ((10.0, 8.9), (8.9, 10.0), (1.0, 1.55), (1.55, 1.0)):
            self.assertFalse(mc.matched(x, y), (x, y))

    def test_swapped_pair_moves_the_mark(self):
        caps, nets = mc.read(KNOWN)
        swapped = {tuple(sorted(("INP" if a == "INM" else "INM" if a == "INP" else a,
                                 "INP" if b == "INM" else "INM" if b == "INP" else b))): v
                   for (a, b), v in caps.items()}
        self.assertAlmostEqual(mc.to_ground(swapped, "INP", "INM"), 13.5, places=9)
        self.assertAlmostEqual(mc.to_ground(swapped, "INM", "INP"), 19.0, places=9)

    def test_units(self):
        self.assertAlmostEqual(mc.value("1.5e-15"), 1.5)
        self.assertAlmostEqual(mc.value("2f"), 2.0)
        self.assertAlmostEqual(mc.value("0.001p"), 1.0)
        with self.assertRaises(mc.Garbled):
            mc.value("abc")

    def test_command_prints_and_passes(self):
        r = run(KNOWN)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("unmatched = ", r.stdout)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run(os.path.join(d, "none.spice"))
        self.assertEqual(r.returncode, 2)
        self.assertEqual(r.stdout, "")

    def test_garbled_netlist_fails(self):
        r = run(GARBLED)
        self.assertEqual(r.returncode, 2)
        self.assertEqual(r.stdout, "")

    def test_other_cell_fails(self):
        r = run(KNOWN, "zebin_buf")
        self.assertEqual(r.returncode, 2)

    def test_absent_net_fails(self):
        with open(KNOWN) as f:
            text = f.read().replace("X2 dpp INP tp tp", "X2 dpq INP tp tp")
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "nodpp.spice")
            with open(p, "w") as f:
                f.write(text)
            r = run(p)
        self.assertEqual(r.returncode, 2)
        self.assertIn("DPP", r.stderr)

    def test_empty_netlist_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "empty.spice")
            open(p, "w").close()
            r = run(p)
        self.assertEqual(r.returncode, 2)


if __name__ == "__main__":
    unittest.main()

"""ZEBIN well junctions: tests of scripts/wells.py

The kit's junction against ngspice's own figures for ddnwpsub, wells drawn into a GDS of the test's
own, and missing or garbled inputs, which must fail.
Run: $PYTHON_EXE -m unittest discover -s tests -p 'test_wells.py'   (klayout's Python module)
"""
import os
import subprocess
import sys
import tempfile
import unittest

# Import klayout unguarded: a Python without it must fail here, not skip.
import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import wells  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "wells.py")
NETLIST = """* extracted
.subckt zebin_core INP INM VDD VSS
X0 dpp INP tp tp sg13_hv_pmos w=10u l=1u
Cw0 INP VSS 1f
.ends zebin_core
"""


def gds(path, boxes):
    """Write NWell boxes (x0, y0, x1, y1, net or None) into one top cell."""
    ly = db.Layout()
    top = ly.create_cell("zebin_core")
    li = ly.layer(31, 0)
    for x0, y0, x1, y1, net in boxes:
        b = db.DBox(x0, y0, x1, y1)
        if net is None:
            top.shapes(li).insert(b)
        else:
            top.shapes(li).insert(b, ly.properties_id([[1, net]]))
    ly.write(path)


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


class Wells(unittest.TestCase):
    def test_kit_junction(self):
        # ngspice, the kit's ddnwpsub w=30u l=30u: 125.29 fF at 0 V, 84.255 fF at 1 V reverse
        self.assertAlmostEqual(wells.junction_ff(900, 120, 0.0), 125.29, delta=0.05)
        self.assertAlmostEqual(wells.junction_ff(900, 120, 1.0), 84.255, delta=0.05)
        self.assertLess(wells.junction_ff(900, 120, 3.0), wells.junction_ff(900, 120, 1.0))
        with self.assertRaises(wells.Garbled):
            wells.junction_ff(900, 120, -1.0)

    def test_merged_well_and_netlist(self):
        with tempfile.TemporaryDirectory() as d:
            g, n, o = (os.path.join(d, f) for f in ("w.gds", "n.spice", "o.spice"))
            # a drawn 30 x 30 well on TP with an unnamed cell's well inside it
            gds(g, [(0, 0, 30, 30, "TP"), (5, 5, 10, 10, None)])
            with open(n, "w") as f:
                f.write(NETLIST)
            r = run(g, n, o, "TP=1.0")
            self.assertEqual(r.returncode, 0, r.stderr)
            self.assertIn("well_tp_um2 = 900.0", r.stdout)
            self.assertIn("well_tp_perim_um = 120.0", r.stdout)
            self.assertIn("well_tp_ff = 84.2", r.stdout)
            with open(o) as f:
                out = f.read().splitlines()
            i = out.index(".ends zebin_core")
            self.assertTrue(out[i - 1].startswith("Cwell_tp tp VSS 84.2"), out[i - 1])

    def test_two_wells_of_one_net_add(self):
        with tempfile.TemporaryDirectory() as d:
            g = os.path.join(d, "w.gds")
            gds(g, [(0, 0, 30, 30, "TP"), (100, 0, 130, 30, "TP")])
            w = wells.read_wells(g)
        self.assertEqual(sorted(w), ["TP"])
        self.assertEqual(len(w["TP"]), 2)

    def test_unnamed_well_fails(self):
        with tempfile.TemporaryDirectory() as d:
            g, n, o = (os.path.join(d, f) for f in ("w.gds", "n.spice", "o.spice"))
            gds(g, [(0, 0, 30, 30, "TP"), (50, 0, 60, 10, None)])
            with open(n, "w") as f:
                f.write(NETLIST)
            r = run(g, n, o)
            self.assertEqual(r.returncode, 2)
            self.assertFalse(os.path.exists(o))

    def test_net_absent_fails(self):
        with tempfile.TemporaryDirectory() as d:
            g, n, o = (os.path.join(d, f) for f in ("w.gds", "n.spice", "o.spice"))
            gds(g, [(0, 0, 30, 30, "QP")])
            with open(n, "w") as f:
                f.write(NETLIST)
            r = run(g, n, o, "QP=1.0")
            self.assertEqual(r.returncode, 2)
            self.assertIn("QP", r.stderr)

    def test_wells_twice_fails(self):
        with tempfile.TemporaryDirectory() as d:
            g, n, o, o2 = (os.path.join(d, f) for f in ("w.gds", "n.spice", "o.spice", "o2.spice"))
            gds(g, [(0, 0, 30, 30, "TP")])
            with open(n, "w") as f:
                f.write(NETLIST)
            self.assertEqual(run(g, n, o, "TP=1.0").returncode, 0)
            r = run(g, o, o2, "TP=1.0")
            self.assertEqual(r.returncode, 2)
            self.assertIn("already", r.stderr)
            self.assertFalse(os.path.exists(o2))

    def test_missing_inputs_fail(self):
        with tempfile.TemporaryDirectory() as d:
            g, n, o = (os.path.join(d, f) for f in ("w.gds", "n.spice", "o.spice"))
            self.assertEqual(run(g, n, o).returncode, 2)
            gds(g, [(0, 0, 30, 30, "TP")])
            self.assertEqual(run(g, n, o).returncode, 2)
            with open(n, "w") as f:
                f.write("* no subcircuit\n")
            self.assertEqual(run(g, n, o).returncode, 2)
            with open(n, "w") as f:
                f.write(NETLIST)
            self.assertEqual(run(g, n, o, "TP=one").returncode, 2)


if __name__ == "__main__":
    unittest.main()

"""ZEBIN device stress: tests of scripts/stress.py

Devices from listings in tests/cases/hbm_stress*.net (ngspice's `listing e` form), node voltages
written here into ngspice's binary raw form; known answers, worsts in both orders, the channel
criterion at each time, and missing or garbled inputs, which must fail.
Run: python3 -m unittest discover -s tests -p 'test_stress.py'
"""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "stress.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import stress  # noqa: E402

# the listing's nets, each at 0 V unless a test sets it
NETS = ["x1.xl0.b", "x1.xl0.inb", "x1.xl1.b", "x1.xl1.inb", "x1.node0", "x1.on0", "x1.onb0",
        "x1.xs0.mid", "vdd", "x1.bus", "x1.xb.xcore.dnp", "x1.xb.xcore.tn", "pad0", "rc_gate",
        "vclamp", "x1.xe0.xr.dt"]
TIME = np.linspace(0.0, 9e-9, 10)


def write_raw(path, waves, scalar="vdd_peak_v", drop=0, nets=NETS):
    """ngspice's binary raw file of the node voltages in waves (name: 10 values, others 0 V), and a
    scalar `let` named scalar, as ngspice writes it beside them; drop cuts bytes off the end."""
    names = [("time", "time")] + [(f"v({n})", "voltage") for n in nets]
    cols = [TIME] + [np.asarray(waves.get(n, np.zeros_like(TIME)), float) for n in nets]
    if scalar:
        names.append((f"v({scalar})", "voltage dims=1"))
        cols.append(np.full_like(TIME, 99.0))
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    head += [f"\t{k}\t{n}\t{t}" for k, (n, t) in enumerate(names)]
    body = np.column_stack(cols).astype("<f8").tobytes()
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode() + body[:len(body) - drop])


def pulse(peak, at):
    """0 V but `peak` at sample `at`."""
    v = np.zeros_like(TIME)
    v[at] = peak
    return v


class Folder:
    """A run folder holding a listing from tests/cases and a raw file of the given waves."""

    def __init__(self, waves, listing="hbm_stress.net", **raw):
        self.dir = tempfile.mkdtemp(prefix="zebin_stress_")
        if listing:
            shutil.copy(os.path.join(CASES, listing), os.path.join(self.dir, "stress.net"))
        if waves is not None:
            write_raw(os.path.join(self.dir, "stress.raw"), waves, **raw)

    def run(self):
        p = subprocess.run([sys.executable, SCRIPT, self.dir], capture_output=True, text=True)
        figs = {}
        for line in p.stdout.splitlines():
            name, eq, value = line.partition(" = ")
            if eq:
                figs[name.strip()] = float(value)
        return p.returncode, figs, p.stdout + p.stderr

    def close(self):
        shutil.rmtree(self.dir, ignore_errors=True)


class TestDevices(unittest.TestCase):
    def test_listing(self):
        devs = {d[0]: d for d in stress.read_devices(os.path.join(CASES, "hbm_stress.net"))}
        # the IP's MOS devices only: not the bench's clamp, not the rppd
        self.assertEqual(sorted(devs), ["x1.xb.xcore.x1", "x1.xl0.xn2", "x1.xl1.xn2", "x1.xs0.xn1",
                                        "x1.xs0.xp1"])
        self.assertEqual(devs["x1.xs0.xp1"][1:], ("p", 6e-7, ("x1.node0", "x1.onb0", "x1.xs0.mid", "vdd")))
        self.assertAlmostEqual(devs["x1.xl0.xn2"][2], 4.5e-7, delta=1e-12)

    def test_garbled(self):
        for listing, said in (("hbm_stress_garbled_l.net", "no number for l"),
                              ("hbm_stress_three_nets.net", "not four nets"),
                              ("hbm_stress_wrong_model.net", "with model"),
                              ("hbm_stress_no_ip.net", "holds no sg13_hv MOS device"),
                              ("no_such_listing.net", "no flattened netlist")):
            with self.subTest(listing=listing):
                with self.assertRaisesRegex(stress.StressError, said):
                    stress.read_devices(os.path.join(CASES, listing))


class TestFigures(unittest.TestCase):
    def figures(self, waves, **kw):
        f = Folder(waves, **kw)
        try:
            return f.run()
        finally:
            f.close()

    def test_short_device_worst_either_order(self):
        # The 0.6 um switch's 6.3 V and the bench clamp's 9 V are not in vds_v; the worst short
        # device is 5.2 V in either order, and its name follows.
        for first, second, name in ((5.2, 4.1, "x1.xl0.xn2"), (4.1, 5.2, "x1.xl1.xn2")):
            with self.subTest(first=first):
                rc, figs, log = self.figures({"x1.xl0.b": pulse(first, 3), "x1.xl1.b": pulse(second, 6),
                                              "x1.node0": pulse(6.3, 5), "vclamp": pulse(9.0, 2)})
                self.assertEqual(rc, 0, log)
                self.assertAlmostEqual(figs["vds_v"], 5.2, places=9)
                self.assertIn(f"shorter than the rated length: {name} (sg13_hv_nmos, l 0.45 um) "
                              "drain-to-source 5.2 V", log)
                self.assertIn("any length: x1.xs0.xn1", log)
                # the 0.6 um switch's 6.3 V is the worst of any length; the bench clamp is no IP device
                self.assertAlmostEqual(figs["vds_all_v"], 6.3, places=9)
                # the switch's gate-to-drain 6.3 V is the worst oxide
                self.assertAlmostEqual(figs["oxide_v"], 6.3, places=9)

    def test_negative_vds(self):
        # |Vds|: the drain 4.4 V below the source counts as 4.4 V, not as -4.4 V or 0
        rc, figs, log = self.figures({"x1.xl0.b": pulse(-4.4, 4), "x1.xl1.b": pulse(2.0, 4)})
        self.assertEqual(rc, 0, log)
        self.assertAlmostEqual(figs["vds_v"], 4.4, places=9)

    def test_no_short_device(self):
        rc, figs, log = self.figures({"x1.node0": pulse(6.3, 5)}, listing="hbm_stress_rated.net")
        self.assertEqual(rc, 0, log)
        self.assertEqual(figs["vds_v"], 0.0)
        self.assertIn("no device is shorter than the rated length", log)
        self.assertAlmostEqual(figs["vds_all_v"], 6.3, places=9)

    def test_nmos_channel_at_each_time(self):
        # n pair: gate BUS, source TN, drain DNP, body 0 V. At sample 3 the gate is 1.5 V past its
        # channel (on): its 7.0 V to the body is not judged, 1.5 V is. At sample 6 it is 0.8 V
        # past (off): its 4.0 V to the body is the worst.
        bus = pulse(7.0, 3) + pulse(4.0, 6)
        ch = pulse(5.5, 3) + pulse(3.2, 6)
        rc, figs, log = self.figures({"x1.bus": bus, "x1.xb.xcore.tn": ch, "x1.xb.xcore.dnp": ch})
        self.assertEqual(rc, 0, log)
        self.assertAlmostEqual(figs["oxide_v"], 4.0, places=9)
        self.assertIn("worst gate oxide: x1.xb.xcore.x1 (sg13_hv_nmos, l 2 um) gate-to-body 4 V", log)
        # on at both times: gate-to-source 1.5 V is the worst
        ch = pulse(5.5, 3) + pulse(2.5, 6)
        rc, figs, log = self.figures({"x1.bus": bus, "x1.xb.xcore.tn": ch, "x1.xb.xcore.dnp": ch})
        self.assertAlmostEqual(figs["oxide_v"], 1.5, places=9)

    def test_nmos_channel_from_lower_terminal(self):
        # gate 6.0 V, source 5.5 V but drain 3.0 V: on from the drain's side, so the body's 6 V is
        # not judged; gate-to-drain 3.0 V is the worst
        rc, figs, log = self.figures({"x1.bus": pulse(6.0, 2), "x1.xb.xcore.tn": pulse(5.5, 2),
                                      "x1.xb.xcore.dnp": pulse(3.0, 2)})
        self.assertAlmostEqual(figs["oxide_v"], 3.0, places=9)

    def test_pmos_channel(self):
        # switch PMOS: gate ONB0 at 0 V, body VDD 6.0 V. Pin side 0.5 V: off, gate-to-body 6.0 V.
        rc, figs, log = self.figures({"vdd": pulse(6.0, 4), "x1.node0": pulse(0.5, 4),
                                      "x1.xs0.mid": pulse(0.5, 4)})
        self.assertAlmostEqual(figs["oxide_v"], 6.0, places=9)
        self.assertIn("x1.xs0.xp1 (sg13_hv_pmos, l 0.6 um) gate-to-body 6 V", log)
        # pin side 2.0 V: on (2.0 V above the gate); gate-to-source 2.0 V, not the body's 6 V
        rc, figs, log = self.figures({"vdd": pulse(6.0, 4), "x1.node0": pulse(2.0, 4),
                                      "x1.xs0.mid": pulse(2.0, 4)})
        self.assertAlmostEqual(figs["oxide_v"], 2.0, places=9)

    def test_oxide_worst_either_order(self):
        for a, b, name in ((3.7, 2.9, "x1.xl0.xn2"), (2.9, 3.7, "x1.xl1.xn2")):
            with self.subTest(a=a):
                rc, figs, log = self.figures({"x1.xl0.inb": pulse(a, 5), "x1.xl1.inb": pulse(b, 7)})
                self.assertAlmostEqual(figs["oxide_v"], 3.7, places=9)
                self.assertIn(f"worst gate oxide: {name}", log)

    def test_missing_or_garbled(self):
        cases = [(dict(waves={}, listing=None), "no flattened netlist"),
                 (dict(waves=None), "no waveform file"),
                 (dict(waves={}, drop=8), "bytes where"),
                 (dict(waves={}, listing="hbm_stress_garbled_l.net"), "no number for l")]
        for kw, said in cases:
            with self.subTest(said=said):
                rc, figs, log = self.figures(**kw)
                self.assertNotEqual(rc, 0)
                self.assertNotIn("vds_v", figs)
                self.assertNotIn("oxide_v", figs)
                self.assertIn(said, log)

    def test_net_not_saved(self):
        # a scalar written beside the nodes is no node, even under the name v(vdd)
        f = Folder(None)
        try:
            write_raw(os.path.join(f.dir, "stress.raw"), {}, nets=[n for n in NETS if n != "vdd"],
                      scalar="vdd")
            rc, figs, log = f.run()
        finally:
            f.close()
        self.assertNotEqual(rc, 0)
        self.assertIn("nets not saved by the run: vdd", log)
        self.assertNotIn("oxide_v", figs)


if __name__ == "__main__":
    unittest.main()

"""ZEBIN crossings: tests of scripts/crossings.py

Known figures read from signoff's lines, a known merge of one bench's runs into a record (its table
row, its lines at each crossing, its failures, the note naming the run) that leaves every other
bench's lines alone, and records or options that cannot be merged, which must fail.
"""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CORNERS = [{"name": "x_a"}, {"name": "x_b"}]
SOURCE = dict(head="abcdef0", before="bbbbbbbbbbbb", after="bbbbbbbbbbbb")
BBM_ROW = ("| bbm (level shifter + tsw) | bbm_ns 16.5; shunt_margin_ns 0.9 (met) | "
           "bbm_ns 0.5; shunt_margin_ns 0.6 (met, missed) |")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def job(corner, log, rc=0):
    j = dict(corner=corner, bench="bbm", show=["bbm_ns", "shunt_margin_ns"], rc=rc)
    crossings.parse(j, case(log))
    return j


def bbm_jobs():
    return [job("x_a", "crossings_bbm_x_a.log"), job("x_b", "crossings_bbm_x_b.log")]


def note(cmd="python3 scripts/crossings.py --benches bbm --merge"):
    return crossings.merge_note(["bbm"], cmd, "2026-12-25 02:00", 60, SOURCE, 2)


def section(text, corner):
    lines = text.splitlines()
    i = lines.index(f"### {corner}") + 3
    return lines[i:lines.index("```", i)]


class Parse(unittest.TestCase):
    def test_known_figures(self):
        j = job("x_b", "crossings_bbm_x_b.log")
        self.assertEqual(j["figs"], {"bbm_ns": [("", "0.5")], "shunt_margin_ns": [("", "0.6")]})
        self.assertFalse(j["no_figure"])
        self.assertEqual(len(j["rows"]), 3)
        self.assertEqual(j["missed"], ["row crossing_break_before_make, missed on the schematic: "
                                       "0.5 ns (at least 1) at x_b"])

    def test_other_crossing_not_read(self):
        j = job("x_b", "crossings_bbm_x_a.log")
        self.assertEqual(j["figs"], {})
        self.assertTrue(j["no_figure"])

    def test_void_run_has_no_figure(self):
        j = job("x_a", "crossings_bbm_void.log", rc=1)
        self.assertTrue(j["no_figure"])
        self.assertEqual(crossings.cell(j), "**no figure**")


class Merge(unittest.TestCase):
    def test_known_merge(self):
        old = case("crossings_record.md")
        new = crossings.merge_doc(old, CORNERS, bbm_jobs(), note())
        lines = new.splitlines()
        # the bench's row replaced, the others kept
        self.assertIn(BBM_ROW, lines)
        self.assertIn("| vcore_off (level shifter) | max_na 7.5 (missed) | max_na 0.0004 (met) |",
                      lines)
        self.assertIn("| offset (whole path, nominal) | vos_mv 0.1 / 0.2 / 0.3 (met) | "
                      "vos_mv -0.1 / -0.2 / -0.3 (met) |", lines)
        self.assertNotIn("shunt_margin_ns 1.45", new)
        # its lines replaced in place at each crossing, between the others
        a = section(new, "x_a")
        self.assertEqual(a[:2], section(old, "x_a")[:2])
        self.assertEqual(a[2], "bbm x_a: bbm_ns=16.5, bbm_a_ns=16.5, bbm_b_ns=16.7, "
                         "shunt_open_ns=1.2, shunt_close_ns=0.9, shunt_margin_ns=0.9")
        self.assertEqual(a[5], "row shunt_margin, met on the schematic: 0.9 ns (at least 0) at x_a")
        self.assertEqual(a[6:], section(old, "x_a")[5:])
        b = section(new, "x_b")
        self.assertEqual(len(b), 2 + 4 + 4)
        self.assertTrue(b[2].startswith("bbm x_b: bbm_ns=0.5,"))
        self.assertTrue(b[6].startswith("offset x_b cm=0.2:"))
        # its failures replaced, the others kept
        f = lines[lines.index("## Failures") + 1:lines.index("## Signoff's lines")]
        self.assertEqual(f, [
            "",
            "- x_a, vcore_off: row missed (signoff exit 0)",
            "  - `row vcore_absent, missed on the schematic: 7.5 nA (at most 5) at x_a`",
            "- x_b, bbm: row missed (signoff exit 0)",
            "  - `row crossing_break_before_make, missed on the schematic: 0.5 ns (at least 1) "
            "at x_b`",
            ""])
        # the note under the sources, the header kept
        self.assertEqual(lines[:5], old.splitlines()[:5])
        self.assertEqual(lines[5:9], ["", note(), "", "## Crossings"])
        self.assertIn("digest bbbbbbbbbbbb at the start and bbbbbbbbbbbb at the end. Every other "
                      "line is from the run above", note())

    def test_merge_again_replaces_note(self):
        once = crossings.merge_doc(case("crossings_record.md"), CORNERS, bbm_jobs(), note("one"))
        twice = crossings.merge_doc(once, CORNERS, bbm_jobs(), note("two"))
        self.assertNotIn("`one`", twice)
        self.assertEqual(twice.count("Merged (bbm)"), 1)
        self.assertEqual(twice, once.replace(note("one"), note("two")))

    def test_failures_cleared(self):
        jobs = bbm_jobs()
        jobs[1] = job("x_b", "crossings_bbm_x_b.log")
        jobs[1]["missed"] = []
        old = case("crossings_record.md").replace(
            "- x_a, vcore_off: row missed (signoff exit 0)\n"
            "  - `row vcore_absent, missed on the schematic: 7.5 nA (at most 5) at x_a`\n", "")
        lines = crossings.merge_doc(old, CORNERS, jobs, note()).splitlines()
        f = lines[lines.index("## Failures") + 1:lines.index("## Signoff's lines")]
        self.assertEqual(f, ["", crossings.NO_FAILURE, ""])

    def test_void_run_listed(self):
        jobs = [job("x_a", "crossings_bbm_void.log", rc=1), bbm_jobs()[1]]
        new = crossings.merge_doc(case("crossings_record.md"), CORNERS, jobs, note())
        self.assertIn("| bbm (level shifter + tsw) | **no figure** |", new)
        self.assertIn("- x_a, bbm: no figure (signoff exit 1)", new)
        self.assertIn("  - `Error: bbm: a channel did not switch (ON0 3.6 0 0 3.6, ON1 0 3.6 3.6 0 V)`",
                      new)


class Refuse(unittest.TestCase):
    def assertRefused(self, text, jobs=None, corners=CORNERS):
        with self.assertRaises(ValueError):
            crossings.merge_doc(text, corners, jobs or bbm_jobs(), note())

    def test_no_row(self):
        self.assertRefused(case("crossings_record.md").replace("| bbm (level shifter + tsw) |",
                                                               "| bbm (switch) |"))

    def test_other_crossings(self):
        self.assertRefused(case("crossings_record.md"), corners=[{"name": "x_a"}, {"name": "x_c"}])

    def test_no_section(self):
        self.assertRefused(case("crossings_record.md").replace("### x_b", "### x_q"))

    def test_bench_missing_from_section(self):
        self.assertRefused(case("crossings_record.md").replace("bbm x_b: ", "bbmx x_b: "))

    def test_crossing_not_run(self):
        self.assertRefused(case("crossings_record.md"), jobs=bbm_jobs()[:1])

    def test_garbled_failures(self):
        self.assertRefused(case("crossings_record.md").replace("- x_b, bbm: row missed",
                                                               "x_b bbm row missed"))

    def test_empty_record(self):
        self.assertRefused("")


class Options(unittest.TestCase):
    def test_merge_needs_benches_and_every_crossing(self):
        self.assertEqual(crossings.main(["--merge"]), 2)
        self.assertEqual(crossings.main(["--merge", "--benches", "bbm", "--crossings", "x_a"]), 2)

    def test_merge_needs_a_record(self):
        self.addCleanup(os.chdir, os.getcwd())
        self.assertEqual(crossings.main(["--merge", "--benches", "bbm", "--doc",
                                         os.path.join(CASES, "no_such_record.md")]), 2)

    def test_runs_in_own_folder(self):
        cmd = crossings.command("bbm", [], "x_a", [], "build/me/crossings")
        self.assertEqual(cmd[cmd.index("--out") + 1], "build/me/crossings/x_a/bbm")


if __name__ == "__main__":
    unittest.main()

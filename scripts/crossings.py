#!/usr/bin/env python3
"""ZEBIN crossings run

Runs each block's shortest bench once at each crossing corner of crossings/zebin_crossings.toml,
through `signoff sim CONFIG BENCH --corner NAME --samples 0 -j 1 --out build/crossings/NAME/BENCH`,
at most -j N runs at a time, and writes doc/crossings.md from signoff's own lines.

Usage (from the project's root):
  python3 scripts/crossings.py [-j N] [--crossings A,B] [--benches A,B] [--doc PATH]
Exit 0 when every run printed figures (rows may be missed: they are recorded); 1 when a run could
not run or printed no figure (recorded too); 2 when the configuration cannot be read.
"""
import argparse
import datetime
import hashlib
import os
import re
import shlex
import subprocess
import sys
import threading
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/zebin_crossings.toml"
DOC = "doc/crossings.md"
OUT = "build/crossings"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
TIMEOUT_S = 3600            # a run that takes an hour is stopped and recorded as a time-out

# Each block's shortest bench: the block, signoff's extra arguments, the figures the table shows.
BENCHES = [
    ("gm", "input stage", [], ["ripple_pct"]),
    ("pm", "buffer", [], ["pm_deg"]),
    ("settle", "buffer", [], ["t_ns"]),
    ("startup", "reference", [], ["t_us"]),
    ("leak", "esd + tsw", [], ["max_na"]),
    ("hbm_pos", "esd", [], ["over_v"]),
    ("hbm_neg", "esd", [], ["min_v"]),
    ("vcore_off", "level shifter", [], ["max_na"]),
    ("bbm", "level shifter + tsw", [], ["bbm_ns", "shunt_margin_ns"]),
    # offset at nominal: no samples, so the common modes come from --at, not from the row
    ("offset", "whole path, nominal", ["--at", "cm=0.2,vdd/2,vdd-0.2"], ["vos_mv"]),
    ("idd", "whole circuit", [], ["i_ua"]),
]

FIG_LINE = re.compile(r"^(?P<bench>[A-Za-z_]\w*) (?P<corner>\S+)(?P<at>(?: [^:]+?)?): (?P<rest>.*)$")
ROW_LINE = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<rest>.*)$")


def fingerprint():
    """A digest of what the runs read (design/, benches/, the configurations), to say whether it
    changed while they ran."""
    h = hashlib.sha256()
    for top in ("design", "benches", "signoff", "crossings"):
        for dirpath, _, files in sorted(os.walk(os.path.join(ROOT, top))):
            for name in sorted(files):
                path = os.path.join(dirpath, name)
                h.update(os.path.relpath(path, ROOT).encode())
                with open(path, "rb") as f:
                    h.update(f.read())
    return h.hexdigest()[:12]


def git_head():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def crossing_corners(path):
    """The [[corner]] tables of the crossings file itself (not of the files it includes)."""
    with open(path, "rb") as f:
        return tomllib.load(f).get("corner", [])


def command(bench, extra, corner, defines):
    return ([SIGNOFF, "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
             "--out", f"{OUT}/{corner}/{bench}"] + defines + extra)


def run_one(job):
    """Runs one signoff sim; keeps its whole output in build/ and its parsed lines in job."""
    t0 = time.time()
    log = os.path.join(ROOT, OUT, job["corner"], job["bench"] + ".log")
    os.makedirs(os.path.dirname(log), exist_ok=True)
    try:
        p = subprocess.Popen(job["cmd"], cwd=ROOT, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, start_new_session=True)
        job["pid"] = p.pid
        try:
            text, _ = p.communicate(timeout=TIMEOUT_S)
            job["rc"] = p.returncode
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, 9)             # this run's own process group
            text, _ = p.communicate()
            job["rc"] = None
            text += f"\n(time-out: stopped after {TIMEOUT_S} s)\n"
    except OSError as e:
        text, job["rc"] = f"could not start: {e}\n", None
    job["seconds"] = time.time() - t0
    with open(log, "w") as f:
        f.write(" ".join(shlex.quote(c) for c in job["cmd"]) + "\n" + text)
    parse(job, text)


def parse(job, text):
    figs, rows, bench_lines, other = {}, [], [], []
    for line in text.splitlines():
        line = line.rstrip()
        m = ROW_LINE.match(line)
        if m:
            rows.append(line)
            continue
        m = FIG_LINE.match(line)
        if m and m.group("bench") == job["bench"] and m.group("corner") == job["corner"]:
            bench_lines.append(line)
            at = m.group("at").strip()
            vals = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", m.group("rest")))
            for name in job["show"]:
                if name in vals:
                    figs.setdefault(name, []).append((at, vals[name]))
            continue
        if line.strip() and not line.startswith("Not a sign-off"):
            other.append(line)
    job.update(figs=figs, rows=rows, bench_lines=bench_lines, other=other)
    # A run with no value of any of its figures printed no figure (void, refused or crashed).
    job["no_figure"] = not figs
    job["missed"] = [r for r in rows if not ROW_LINE.match(r).group("status").startswith("met")]


def schedule(jobs, n):
    """At most n runs at once, and never two of the same bench at once."""
    pending, running = list(jobs), []
    while pending or running:
        for j, t in running:
            if not t.is_alive():
                state = "no figure" if j["no_figure"] else (
                    f"{len(j['missed'])} row(s) missed" if j["missed"] else "ran")
                print(f"done  {j['corner']} {j['bench']}: {state} ({j['seconds']:.0f} s)", flush=True)
        running = [(j, t) for j, t in running if t.is_alive()]
        busy = {j["bench"] for j, _ in running}
        while len(running) < n:
            nxt = next((j for j in pending if j["bench"] not in busy), None)
            if nxt is None:
                break
            pending.remove(nxt)
            t = threading.Thread(target=run_one, args=(nxt,))
            t.start()
            running.append((nxt, t))
            busy.add(nxt["bench"])
            print(f"start {nxt['corner']} {nxt['bench']}", flush=True)
        time.sleep(1)


def cell(job):
    if job is None:
        return "not run"
    if job["no_figure"]:
        return "**no figure**"
    parts = []
    for name in job["show"]:
        vals = job["figs"].get(name)
        if vals:
            parts.append(f"{name} " + " / ".join(v for _, v in vals))
    words = [ROW_LINE.match(r).group("status").split(" on ")[0] for r in job["rows"]]
    status = ", ".join(sorted(set(words))) if words else "no row"
    return "; ".join(parts) + f" ({status})"


def write_doc(doc, corners, jobs, argv, started, seconds, source):
    by = {(j["corner"], j["bench"]): j for j in jobs}
    names = [c["name"] for c in corners]
    benches = [b for b in BENCHES if any(j["bench"] == b[0] for j in jobs)]
    cmd = "python3 scripts/crossings.py" + ("" if not argv else " " + " ".join(argv))
    out = ["# ZEBIN crossings", "",
           f"Generated by scripts/crossings.py (`{cmd}`) on {started}; do not edit by hand, run "
           "it again. Each run is `signoff sim crossings/zebin_crossings.toml BENCH --corner NAME "
           "--samples 0 -j 1`, zebin_core from its extracted layout and the other blocks from "
           "their schematics (as signoff/zebin.toml gives them), without mismatch samples; "
           f"{len(jobs)} "
           f"run{'s' if len(jobs) != 1 else ''} took {seconds / 60:.0f} min.", "",
           f"Sources: commit {source['head']} with the working tree's changes; design/, "
           f"benches/, signoff/ and crossings/ digest {source['before']} at the start and "
           f"{source['after']} at the end" + (
               "." if source["before"] == source["after"] else
               " (**they changed during the run: runs may have read different versions**)."),
           "",
           "## Crossings", "",
           "| Crossing | Process | VDD (V) | Temp (C) | res | cap | VCORE (V) |",
           "|---|---|---|---|---|---|---|"]
    for c in corners:
        out.append(f"| {c['name']} | {c.get('process', '')} | {c.get('vdd', '')} | "
                   f"{c.get('temp', '')} | {c.get('res', 'typ')} | {c.get('cap', 'typ')} | "
                   f"{c.get('params', {}).get('vcore', '')} |")
    out += ["", "The leak row sets 85 C and 3.6 V at every corner; so does the leak bench here.",
            "", "## Figures", "",
            "Each cell: the bench's main figures as signoff printed them (several values: one a "
            "common mode or ramp, in the order printed) and signoff's words for its rows at that "
            "crossing (met, missed; 'no row' where no row judges the bench there).", "",
            "| Bench (block) | " + " | ".join(names) + " |",
            "|---|" + "---|" * len(names)]
    for b, block, _, _ in benches:
        out.append(f"| {b} ({block}) | " + " | ".join(cell(by.get((c, b))) for c in names) + " |")
    fails = [j for j in jobs if j["no_figure"] or j["missed"] or j["rc"] is None]
    out += ["", "## Failures", ""]
    if not fails:
        out.append("None: every run printed its figures and every row was met.")
    for j in fails:
        what = "no figure" if j["no_figure"] else "row missed"
        out.append(f"- {j['corner']}, {j['bench']}: {what} (signoff exit {j['rc']})")
        for line in j["missed"] + (j["bench_lines"] + j["other"] if j["no_figure"] else []):
            out.append(f"  - `{line}`")
    out += ["", "## Signoff's lines", "",
            "Every figure line and row line of each run, verbatim; the whole output of each run "
            "is in build/crossings/CROSSING/BENCH.log (not committed).", ""]
    for c in names:
        out += [f"### {c}", "", "```"]
        for b, _, _, _ in benches:
            j = by.get((c, b))
            if j:
                out += j["bench_lines"] + j["rows"] + (j["other"] if j["no_figure"] else [])
            else:
                out.append(f"{b} {c}: not run")
        out += ["```", ""]
    path = os.path.join(ROOT, doc)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(out).rstrip() + "\n")


def main(argv):
    ap = argparse.ArgumentParser(description="ZEBIN crossings run")
    ap.add_argument("-j", type=int, default=2, help="runs at a time, one core each (default 2)")
    ap.add_argument("--crossings", default="", help="only these crossings, with commas")
    ap.add_argument("--benches", default="", help="only these benches, with commas")
    ap.add_argument("--doc", default="", help=f"the record (default {DOC}; with --crossings or "
                    f"--benches, {OUT}/partial.md, so a partial run leaves the record alone)")
    args = ap.parse_args(argv)
    doc = args.doc or (f"{OUT}/partial.md" if args.crossings or args.benches else DOC)
    os.chdir(ROOT)
    try:
        corners = crossing_corners(CONFIG)
    except (OSError, tomllib.TOMLDecodeError) as e:
        print(f"crossings: cannot read {CONFIG}: {e}", file=sys.stderr)
        return 2
    if args.crossings:
        corners = [c for c in corners if c["name"] in args.crossings.split(",")]
    benches = [b for b in BENCHES if not args.benches or b[0] in args.benches.split(",")]
    if not corners or not benches:
        print("crossings: nothing to run", file=sys.stderr)
        return 2
    defines = []
    jobs = [dict(corner=c["name"], bench=b, show=show, cmd=command(b, extra, c["name"], defines))
            for c in corners for b, _, extra, show in benches]
    started = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    t0 = time.time()
    source = dict(head=git_head(), before=fingerprint())
    schedule(jobs, max(1, args.j))
    source["after"] = fingerprint()
    write_doc(doc, corners, jobs, argv, started, time.time() - t0, source)
    bad = [j for j in jobs if j["no_figure"]]
    missed = sum(len(j["missed"]) for j in jobs)
    print(f"crossings: {len(jobs)} runs, {len(bad)} with no figure, {missed} row(s) missed; "
          f"wrote {doc}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""ZEBIN crossings run

Runs each block's shortest bench once at each crossing corner of crossings/zebin_crossings.toml,
through `signoff sim CONFIG BENCH --corner NAME --samples 0 -j 1 --out build/crossings/NAME/BENCH`,
at most -j N runs at a time, and writes doc/crossings.md from signoff's own lines.

Usage (from the project's root):
  python3 scripts/crossings.py [-j N] [--crossings A,B] [--benches A,B] [--doc PATH] [--out DIR]
  python3 scripts/crossings.py --benches A,B --merge [-j N] [--out DIR]
--merge runs the named benches at every crossing and puts their lines into the existing record in
place of the old ones (table row, signoff's lines, failures), with a note naming the run.
Exit 0 when every run printed figures (rows may be missed: they are recorded); 1 when a run could
not run or printed no figure (recorded too); 2 when the configuration or, with --merge, the record
cannot be read or the options conflict.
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
NO_FAILURE = "None: every run printed its figures and every row was met."
MERGED = "Merged ("
FAILURE_ITEM = re.compile(r"^- (?P<corner>[^,\s]+), (?P<bench>\S+): ")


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


def command(bench, extra, corner, defines, out=OUT):
    return ([SIGNOFF, "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
             "--out", f"{out}/{corner}/{bench}"] + defines + extra)


def run_one(job):
    """Runs one signoff sim; keeps its whole output in build/ and its parsed lines in job."""
    t0 = time.time()
    log = os.path.join(ROOT, job.get("out", OUT), job["corner"], job["bench"] + ".log")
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


def table_row(bench, block, by, names):
    return f"| {bench} ({block}) | " + " | ".join(cell(by.get((c, bench))) for c in names) + " |"


def failure_lines(j):
    what = "no figure" if j["no_figure"] else "row missed"
    out = [f"- {j['corner']}, {j['bench']}: {what} (signoff exit {j['rc']})"]
    for line in j["missed"] + (j["bench_lines"] + j["other"] if j["no_figure"] else []):
        out.append(f"  - `{line}`")
    return out


def is_failure(j):
    return j["no_figure"] or j["missed"] or j["rc"] is None


def section_lines(j, bench, corner):
    if j is None:
        return [f"{bench} {corner}: not run"]
    return j["bench_lines"] + j["rows"] + (j["other"] if j["no_figure"] else [])


def run_command(argv):
    return "python3 scripts/crossings.py" + ("" if not argv else " " + " ".join(argv))


def write_doc(doc, corners, jobs, argv, started, seconds, source, out_dir=OUT):
    by = {(j["corner"], j["bench"]): j for j in jobs}
    names = [c["name"] for c in corners]
    benches = [b for b in BENCHES if any(j["bench"] == b[0] for j in jobs)]
    cmd = run_command(argv)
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
        out.append(table_row(b, block, by, names))
    fails = [j for j in jobs if is_failure(j)]
    out += ["", "## Failures", ""]
    if not fails:
        out.append(NO_FAILURE)
    for j in fails:
        out += failure_lines(j)
    out += ["", "## Signoff's lines", "",
            "Every figure line and row line of each run, verbatim; the whole output of each run "
            f"is in {out_dir}/CROSSING/BENCH.log (not committed).", ""]
    for c in names:
        out += [f"### {c}", "", "```"]
        for b, _, _, _ in benches:
            out += section_lines(by.get((c, b)), b, c)
        out += ["```", ""]
    path = os.path.join(ROOT, doc)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(out).rstrip() + "\n")


def starts_bench(line, bench, corner):
    """A line of signoff's for this bench at this crossing: "BENCH CORNER: ..." or
    "BENCH CORNER AT: ..." (a common mode, a ramp), or the record's "BENCH CORNER: not run"."""
    return line.startswith(f"{bench} {corner}:") or line.startswith(f"{bench} {corner} ")


def merge_doc(text, corners, jobs, note):
    """The record `text` with the benches of `jobs` (run at every crossing of `corners`) in place
    of their old table rows, signoff's lines and failures, and `note` under the sources. Raises
    ValueError when the record is not one that write_doc made for these crossings and benches."""
    lines = text.splitlines()
    names = [c["name"] for c in corners]
    by = {(j["corner"], j["bench"]): j for j in jobs}
    merged = [b for b in BENCHES if any(j["bench"] == b[0] for j in jobs)]
    merged_names = [b[0] for b in merged]
    missing = [(c, b) for c in names for b in merged_names if (c, b) not in by]
    if missing:
        raise ValueError(f"a merge runs every crossing; not run: {missing}")

    # check the table's crossings
    heads = [i for i, l in enumerate(lines) if l.startswith("| Bench (block) |")]
    if len(heads) != 1:
        raise ValueError("the record has no single figures table")
    cols = [x.strip() for x in lines[heads[0]].strip().strip("|").split("|")][1:]
    if cols != names:
        raise ValueError(f"the record's crossings {cols} are not the configuration's {names}")

    # replace each bench's table row
    for b, block, _, _ in merged:
        rows = [i for i, l in enumerate(lines) if l.startswith(f"| {b} ({block}) |")]
        if len(rows) != 1:
            raise ValueError(f"the record has {len(rows)} table rows for {b}")
        lines[rows[0]] = table_row(b, block, by, names)

    # replace each bench's lines in each crossing's section
    others = [b[0] for b in BENCHES]
    for c in names:
        heads = [i for i, l in enumerate(lines) if l == f"### {c}"]
        if len(heads) != 1 or lines[heads[0] + 1:heads[0] + 3] != ["", "```"]:
            raise ValueError(f"the record has no single section for {c}")
        start = heads[0] + 3
        end = next((i for i in range(start, len(lines)) if lines[i] == "```"), None)
        if end is None:
            raise ValueError(f"the section for {c} is not closed")
        for b in merged_names:
            i = next((k for k in range(start, end) if starts_bench(lines[k], b, c)), None)
            if i is None:
                raise ValueError(f"the section for {c} has no lines of {b}")
            j = next((k for k in range(i + 1, end)
                      if any(starts_bench(lines[k], o, c) for o in others if o != b)), end)
            new = section_lines(by[(c, b)], b, c)
            lines[i:j] = new
            end += len(new) - (j - i)

    # replace their failures
    try:
        f0 = lines.index("## Failures")
        f1 = lines.index("## Signoff's lines")
    except ValueError:
        raise ValueError("the record has no failures section") from None
    items, keep = [], True
    for l in lines[f0 + 1:f1]:
        m = FAILURE_ITEM.match(l)
        if m:
            keep = not (m.group("corner") in names and m.group("bench") in merged_names)
            if keep:
                items.append(l)
        elif l.startswith("  - "):
            if not items and keep:
                raise ValueError(f"a failure's line stands under no failure: {l}")
            if keep:
                items.append(l)
        elif l.strip() and l != NO_FAILURE:
            raise ValueError(f"unread line in the failures: {l}")
    for c in names:
        for b in merged_names:
            if is_failure(by[(c, b)]):
                items += failure_lines(by[(c, b)])
    lines[f0 + 1:f1] = [""] + (items or [NO_FAILURE]) + [""]

    # note the run under the sources, in place of earlier notes on no other bench
    src = [i for i, l in enumerate(lines) if l.startswith("Sources: ")]
    top = lines.index("## Crossings") if "## Crossings" in lines else None
    if len(src) != 1 or top is None or top < src[0]:
        raise ValueError("the record has no sources paragraph before its crossings")
    head = lines[:src[0] + 1]
    for l in lines[src[0] + 1:top]:
        m = re.match(r"^Merged \((?P<benches>[^)]*)\):", l)
        if m and set(m.group("benches").split(", ")) <= set(merged_names):
            continue
        if l.strip():
            head += ["", l]
    head += ["", note, ""]
    return "\n".join(head + lines[top:]).rstrip() + "\n"


def merge_note(benches, cmd, started, seconds, source, n):
    return (f"{MERGED}{', '.join(benches)}): these benches' table rows, lines and failures come "
            f"from `{cmd}` on {started}, {n} run{'s' if n != 1 else ''} in "
            f"{seconds / 60:.0f} min, commit {source['head']} with the working tree's changes; "
            f"design/, benches/, signoff/ and crossings/ digest {source['before']} at the start "
            f"and {source['after']} at the end" + (
                "" if source["before"] == source["after"] else
                " (**they changed during the run**)") +
            ". Every other line is from the run above, on the sources that it names.")


def main(argv):
    ap = argparse.ArgumentParser(description="ZEBIN crossings run")
    ap.add_argument("-j", type=int, default=2, help="runs at a time, one core each (default 2)")
    ap.add_argument("--crossings", default="", help="only these crossings, with commas")
    ap.add_argument("--benches", default="", help="only these benches, with commas")
    ap.add_argument("--doc", default="", help=f"the record (default {DOC}; with --crossings or "
                    f"--benches, OUT/partial.md, so a partial run leaves the record alone)")
    ap.add_argument("--merge", action="store_true", help="with --benches: put their lines into "
                    "the record (default " + DOC + ") in place of the old ones, every crossing run")
    ap.add_argument("--out", default=OUT, help=f"folder of the runs (default {OUT})")
    args = ap.parse_args(argv)
    if args.merge and (not args.benches or args.crossings):
        print("crossings: --merge takes --benches and every crossing (no --crossings)",
              file=sys.stderr)
        return 2
    out_dir = args.out.rstrip("/")
    partial = f"{out_dir}/partial.md"
    doc = args.doc or (DOC if args.merge else partial if args.crossings or args.benches else DOC)
    os.chdir(ROOT)
    if args.merge:
        try:
            with open(doc) as f:
                record = f.read()
        except OSError as e:
            print(f"crossings: cannot read the record {doc}: {e}", file=sys.stderr)
            return 2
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
    jobs = [dict(corner=c["name"], bench=b, show=show, out=out_dir,
                 cmd=command(b, extra, c["name"], defines, out_dir))
            for c in corners for b, _, extra, show in benches]
    started = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    t0 = time.time()
    source = dict(head=git_head(), before=fingerprint())
    schedule(jobs, max(1, args.j))
    source["after"] = fingerprint()
    seconds = time.time() - t0
    if args.merge:
        write_doc(partial, corners, jobs, argv, started, seconds, source, out_dir)
        note = merge_note([b[0] for b in benches], run_command(argv), started, seconds, source,
                          len(jobs))
        try:
            text = merge_doc(record, corners, jobs, note)
        except ValueError as e:
            print(f"crossings: cannot merge into {doc}: {e} (the runs are in {partial})",
                  file=sys.stderr)
            return 2
        with open(os.path.join(ROOT, doc), "w") as f:
            f.write(text)
    else:
        write_doc(doc, corners, jobs, argv, started, seconds, source, out_dir)
    bad = [j for j in jobs if j["no_figure"]]
    missed = sum(len(j["missed"]) for j in jobs)
    print(f"crossings: {len(jobs)} runs, {len(bad)} with no figure, {missed} row(s) missed; "
          f"wrote {doc}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

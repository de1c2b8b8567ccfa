#!/usr/bin/env python3
"""ZEBIN datasheet curves

Generates doc/curve_gm.png, curve_settle.png, curve_settle_error.png, curve_loop.png,
curve_leak.png, curve_offset.png, curve_noise.png and curve_psrr.png (do not edit them) from the
runs of `make curves`, which `signoff sim signoff/zebin.toml` writes into build/curves/: gm,
settle, pm, noise and psrr at tt, ss_3v0_m40 and ff_3v6_85; leak at ff_3v6_85 (85 C, 3.6 V);
offset at tt, 30 samples at each of the three common modes. Every run simulates the extracted
input stage with every other block from its schematic.

Usage: curves.py RUNS DOC      (make curves: curves.py build/curves doc)
Exits non-zero on a missing or garbled run folder, log or data file, or a PNG over 80 kB.
"""
import csv
import io
import math
import os
import re
import sys

CORNERS = ["tt", "ss_3v0_m40", "ff_3v6_85"]
CM_KEYS = ["0.2", "vdd_2", "vdd-0.2"]          # run folders name cm=vdd/2 as cm_vdd_2
CM_LABEL = {"0.2": "cm = 0.2 V", "vdd_2": "cm = VDD/2", "vdd-0.2": "cm = VDD-0.2 V"}
CORNER_LABEL = {"tt": "tt, 3.3 V, 27 C", "ss_3v0_m40": "ss, 3.0 V, -40 C",
                "ff_3v6_85": "ff, 3.6 V, 85 C"}
COLOUR = {"tt": "tab:blue", "ss_3v0_m40": "tab:green", "ff_3v6_85": "tab:red",
          "0.2": "tab:blue", "vdd_2": "tab:orange", "vdd-0.2": "tab:purple"}
NETLIST = "schematic blocks, extracted zebin_core"
MAX_PNG_BYTES = 80_000
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CurveError(Exception):
    """A run folder, log or data file is missing or garbled."""


# ---- parsers --------------------------------------------------------------------------------

def _number(text, where):
    try:
        x = float(text)
    except ValueError:
        raise CurveError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(x):
        raise CurveError(f"{where}: '{text}' is not finite")
    return x


def _read(path):
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    with open(path, errors="replace") as f:
        return f.read()


def read_gm_log(path):
    """Return [(cm V, gm uS)], by rising cm, from the gm bench's "log: cm = ... V  gm = ... uS"
    lines: a coarse pass, then a fine pass about the hand-over, each rising and the fine one inside
    the coarse one's range."""
    points = []
    text = _read(path)
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith("log: cm"):
            continue
        m = re.fullmatch(rf"log: cm = ({NUM}) V\s+gm = ({NUM}) uS\s*", line)
        if not m:
            raise CurveError(f"{path}:{n}: garbled gm line '{line}'")
        points.append((_number(m[1], path), _number(m[2], path)))
    if len(points) < 2:
        raise CurveError(f"{path}: fewer than two gm points")
    # split the passes where the common mode falls back
    passes = [[points[0]]]
    for a, b in zip(points, points[1:]):
        if b[0] < a[0]:
            passes.append([])
        elif b[0] == a[0]:
            raise CurveError(f"{path}: common mode not rising within a pass")
        passes[-1].append(b)
    if len(passes) > 2:
        raise CurveError(f"{path}: {len(passes)} passes, expected a coarse and a fine one")
    if len(passes) == 2 and not (passes[0][0][0] <= passes[1][0][0] and
                                 passes[1][-1][0] <= passes[0][-1][0]):
        raise CurveError(f"{path}: the fine pass lies outside the coarse one")
    read_figure(path, "ripple_pct")          # the sweep finished
    return sorted(points)


def read_figure(path, name):
    """Return the one value printed as "name = value" in a run's log."""
    found = [m[1] for m in re.finditer(rf"^{re.escape(name)}\s*=\s*(\S+)", _read(path), re.M)]
    if len(found) != 1:
        raise CurveError(f"{path}: {len(found)} lines '{name} = ...', expected one")
    return _number(found[0], path)


def read_table(path, names):
    """Return {name: [values]} from a wrdata file whose header is exactly `names`; the first
    column, the scale, must rise."""
    lines = _read(path).splitlines()
    if not lines or lines[0].split() != names:
        raise CurveError(f"{path}: header is not {' '.join(names)}")
    cols = [[] for _ in names]
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != len(names):
            raise CurveError(f"{path}:{n}: {len(parts)} columns, expected {len(names)}")
        for c, p in zip(cols, parts):
            c.append(_number(p, f"{path}:{n}"))
    if len(cols[0]) < 2:
        raise CurveError(f"{path}: fewer than two rows")
    if any(b <= a for a, b in zip(cols[0], cols[0][1:])):
        raise CurveError(f"{path}: {names[0]} not rising")
    return dict(zip(names, cols))


def read_sigma(path, row):
    """Return {cm key: sigma} of a sampled row in signoff's spec/values.csv."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    out = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            if rec.get("row") != row:
                continue
            m = re.search(r"cm=([^,\s]+), sigma of \d+ samples", rec.get("where") or "")
            if not m:
                raise CurveError(f"{path}: garbled 'where' of row {row}: {rec.get('where')}")
            out[m[1].replace("/", "_")] = _number(rec.get("value"), path)
    if sorted(out) != sorted(CM_KEYS):
        raise CurveError(f"{path}: row {row} lacks a common mode (has {sorted(out)})")
    return out


def bench_dir(runs, bench):
    """Return RUNS/BENCH/spec/BENCH after checking that the runs used the extracted core."""
    nets = os.path.join(runs, bench, "netlists")
    if not os.path.isfile(os.path.join(nets, "zebin_core.spice")) or \
            os.path.isfile(os.path.join(nets, "zebin_core.schematic.spice")):
        raise CurveError(f"{nets}: no extracted zebin_core (was make curves run?)")
    d = os.path.join(runs, bench, "spec", bench)
    if not os.path.isdir(d):
        raise CurveError(f"{d}: missing")
    return d


def run_dir(runs, bench, run):
    """Return the folder of one run of a bench."""
    d = os.path.join(bench_dir(runs, bench), run)
    if not os.path.isdir(d):
        raise CurveError(f"{d}: missing")
    return d


def sample_logs(runs, bench, corner):
    """Return {cm key: [run.log paths]} of a sampled bench; the samples must be 1..N at every cm."""
    spec = bench_dir(runs, bench)
    found = {}
    for name in os.listdir(spec):
        m = re.fullmatch(rf"{re.escape(corner)}_cm_(.+)_sample_(\d+)", name)
        if m:
            found.setdefault(m[1], {})[int(m[2])] = os.path.join(spec, name, "run.log")
    if sorted(found) != sorted(CM_KEYS):
        raise CurveError(f"{spec}: common modes {sorted(found)}, expected {CM_KEYS}")
    n = len(found[CM_KEYS[0]])
    for key, s in found.items():
        if n < 2 or sorted(s) != list(range(1, n + 1)):
            raise CurveError(f"{spec}: cm {key} has samples {sorted(s)}, expected 1..{n}")
    return {key: [s[i] for i in sorted(s)] for key, s in found.items()}


def least_margin(margins):
    """Return the name with the least value of [(name, value)]: phase margin or rejection."""
    if not margins:
        raise CurveError("no margin to compare")
    return min(margins, key=lambda nm: nm[1])[0]


def step_edges(t, src, gap=100e-9):
    """Return the start times of the source's edges (after a hold of at least `gap`)."""
    edges, last = [], -math.inf
    for i in range(1, len(t)):
        if abs(src[i] - src[i - 1]) > 1e-6:
            if t[i - 1] - last > gap:
                edges.append(t[i - 1])
            last = t[i]
    return edges


def interp(t, y, x):
    """Linear interpolation of y(t) at x, t rising."""
    if not t[0] <= x <= t[-1]:
        raise CurveError(f"time {x} outside the run")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if t[mid] <= x else (lo, mid)
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def hold_points(t, cur, src, window):
    """Return [(source V, largest |current| A)] over each contiguous stretch where window is 1."""
    points, seg = [], []
    for i in range(len(t)):
        if window[i] > 0.5:
            seg.append(i)
        elif seg:
            points.append(seg)
            seg = []
    if seg:
        points.append(seg)
    if not points:
        raise CurveError("no read window in the leak run")
    return [(sum(src[i] for i in s) / len(s), max(abs(cur[i]) for i in s)) for s in points]


# ---- data of each curve -------------------------------------------------------------------

def gm_data(runs):
    return {c: read_gm_log(os.path.join(run_dir(runs, "gm", c), "run.log")) for c in CORNERS}


def settle_steps(path):
    """Return the four steps of one settle run as [(edge s, t from edge, OUT, OUT at the edge,
    OUT 2.9 us after it)]."""
    tab = read_table(path, ["time", "v(out)", "v(src)"])
    t, vo = tab["time"], tab["v(out)"]
    edges = step_edges(t, tab["v(src)"])
    if len(edges) != 6:
        raise CurveError(f"{path}: {len(edges)} source edges, expected 6")
    # keep the four measured steps; the second and fourth edges only move to the next start level
    steps = []
    for e in (edges[0], edges[2], edges[4], edges[5]):
        idx = [i for i in range(len(t)) if e <= t[i] <= e + 2.9e-6]
        steps.append((e, [t[i] - e for i in idx], [vo[i] for i in idx],
                      interp(t, vo, e), interp(t, vo, e + 2.9e-6)))
    return steps


def settle_data(runs):
    return {c: settle_steps(os.path.join(run_dir(runs, "settle", c), "settle_out.txt"))
            for c in CORNERS}


def loop_data(runs):
    """Return [(label, style, loop table, pm)]: tt at the three common modes, then the other
    corners' run with the least phase margin."""
    def one(corner, key):
        d = run_dir(runs, "pm", f"{corner}_cm_{key}")
        return (read_table(os.path.join(d, "pm_loop.txt"), ["frequency", "tdb", "tph"]),
                read_figure(os.path.join(d, "run.log"), "pm_deg"))
    curves = []
    for key in CM_KEYS:
        tab, pm = one("tt", key)
        curves.append((f"tt, {CM_LABEL[key]}", ("-", COLOUR[key]), tab, pm))
    others = [((c, k), one(c, k)[1]) for c in CORNERS[1:] for k in CM_KEYS]
    c, k = least_margin(others)
    tab, pm = one(c, k)
    curves.append((f"{c.split('_')[0]}, {CM_LABEL[k]} (least margin)", ("--", "tab:red"), tab, pm))
    return curves


def noise_data(runs):
    """Return {corner: (density table at VDD/2, out_uv, bw_mhz)}."""
    out = {}
    for c in CORNERS:
        d = run_dir(runs, "noise", c)
        tab = read_table(os.path.join(d, "noise_density.txt"), ["frequency", "onoise_spectrum"])
        log = os.path.join(d, "run.log")
        out[c] = (tab, read_figure(log, "out_uv"), read_figure(log, "bw_mhz"))
    return out


def psrr_data(runs):
    """Return [(label, style, rejection table, 1 MHz figure)]: tt at the three common modes, then
    each other corner at its common mode of least rejection at 1 MHz."""
    def one(corner, key):
        d = run_dir(runs, "psrr", f"{corner}_cm_{key}")
        return (read_table(os.path.join(d, "psrr_curve.txt"), ["frequency", "rej"]),
                read_figure(os.path.join(d, "run.log"), "psrr_1mhz_db"))
    curves = []
    for key in CM_KEYS:
        tab, r = one("tt", key)
        curves.append((f"tt, {CM_LABEL[key]}", ("-", COLOUR[key]), tab, r))
    for c in CORNERS[1:]:
        k = least_margin([((c, k), one(c, k)[1]) for k in CM_KEYS])[1]
        tab, r = one(c, k)
        curves.append((f"{c.split('_')[0]}, {CM_LABEL[k]} (least at 1 MHz)", ("--", COLOUR[c]), tab, r))
    return curves


def leak_data(runs):
    d = run_dir(runs, "leak", "ff_3v6_85_temp_85_vdd_3.6")
    tab = read_table(os.path.join(d, "leak_pin.txt"), ["time", "i(Vprb0)", "v(src0)", "w1", "w2"])
    log = os.path.join(d, "run.log")
    off = hold_points(tab["time"], tab["i(Vprb0)"], tab["v(src0)"], tab["w1"])
    on = hold_points(tab["time"], tab["i(Vprb0)"], tab["v(src0)"], tab["w2"])
    if len(off) != 37 or len(on) != 37:
        raise CurveError(f"{d}: {len(off)} and {len(on)} holds, expected 37 each")
    return off, on, read_figure(log, "off_na"), read_figure(log, "on_na")


def offset_data(runs):
    logs = sample_logs(runs, "offset", "tt")
    sigma = read_sigma(os.path.join(runs, "offset", "spec", "values.csv"), "offset_sigma")
    return {k: ([read_figure(p, "vos_mv") for p in logs[k]], sigma[k]) for k in CM_KEYS}


# ---- drawing ------------------------------------------------------------------------------

def _figure(plt, rows=1, cols=1, **kw):
    return plt.subplots(rows, cols, figsize=(6.4, 4.0), dpi=100, **kw)


def _save(fig, path, source):
    fig.text(0.005, 0.005, f"Generated by scripts/curves.py from {source} ({NETLIST}).",
             fontsize=6.5, color="0.35")
    # quantise to 64 colours: a third of the size, and no time stamp in the file
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > MAX_PNG_BYTES:
        raise CurveError(f"{path}: {size} bytes, over {MAX_PNG_BYTES}")
    return size


def draw_gm(plt, data, path):
    fig, ax = _figure(plt)
    for c in CORNERS:
        cm, gm = zip(*data[c])
        ax.plot(cm, gm, color=COLOUR[c], label=CORNER_LABEL[c])
    ax.set_xlabel("input common mode (V)")
    ax.set_ylabel("gm (uS)")
    ax.set_title("Input-stage gm against common mode")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(fig, path, "make curves: build/curves/gm")


STEP_TITLE = ["0.2 V to 0.7 V", "VDD/2-0.25 V to VDD/2+0.25 V", "VDD-0.2 V to VDD-0.7 V",
              "VDD-0.7 V to VDD-1.2 V (hand-over)"]


def _draw_steps(plt, data, path, ylabel, title, trace, frame, **kw):
    """Draw the four settle steps at each corner, one panel a step; trace(ax, t_ns, step) plots one
    corner's step, frame(ax) sets a panel's limits."""
    fig, axes = _figure(plt, 2, 2, sharex=True, **kw)
    for k, ax in enumerate(axes.flat):
        for c in CORNERS:
            step = data[c][k]
            trace(ax, [x * 1e9 for x in step[1]], step, color=COLOUR[c], label=CORNER_LABEL[c])
        frame(ax)
        ax.set_title(STEP_TITLE[k], fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, alpha=0.3)
    for ax in axes[1]:
        ax.set_xlabel("time from the edge (ns)", fontsize=8)
    for ax in axes[:, 0]:
        ax.set_ylabel(ylabel, fontsize=8)
    axes[0, 0].legend(fontsize=7)
    fig.suptitle(title, fontsize=10)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(fig, path, "make curves: build/curves/settle")


def draw_settle(plt, data, path):
    def trace(ax, t_ns, step, **kw):
        _, _, v, v0, _ = step
        ax.plot(t_ns, [y - v0 for y in v], **kw)

    def frame(ax):
        ax.set_xlim(0, 1500)
    return _draw_steps(plt, data, path, "OUT change (V)", "Step response, 10 kOhm source, 5 pF load",
                       trace, frame)


def draw_settle_error(plt, data, path):
    def trace(ax, t_ns, step, **kw):
        _, _, v, _, vf = step
        ax.semilogy(t_ns, [max(abs(y - vf) * 1e3, 1e-3) for y in v], lw=1, **kw)

    def frame(ax):
        ax.axhline(0.5, color="k", ls="--", lw=0.8)
        ax.set_xlim(0, 1200)
        ax.set_ylim(1e-3, 1e3)
    return _draw_steps(plt, data, path, "|OUT - final| (mV)",
                       "Settling error (final: OUT 2.9 us after the edge; dashed: 0.5 mV)", trace,
                       frame, sharey=True)


def draw_loop(plt, curves, path):
    fig, (am, ap) = _figure(plt, 2, 1, sharex=True)
    for label, (ls, col), tab, pm in curves:
        am.semilogx(tab["frequency"], tab["tdb"], ls=ls, color=col, lw=1,
                    label=f"{label}: PM {pm:.1f} deg")
        ap.semilogx(tab["frequency"], tab["tph"], ls=ls, color=col, lw=1)
    am.axhline(0, color="k", lw=0.6)
    ap.axhline(-180, color="k", lw=0.6)
    am.set_ylabel("|T| (dB)", fontsize=8)
    ap.set_ylabel("phase of T (deg)", fontsize=8)
    ap.set_xlabel("frequency (Hz)", fontsize=8)
    am.set_ylim(-60, 140)
    ap.set_ylim(-200, 0)
    for ax in (am, ap):
        ax.grid(True, alpha=0.3)
        ax.tick_params(labelsize=7)
    am.legend(fontsize=6.5)
    am.set_title("Loop gain T into 5 pF", fontsize=10)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(fig, path, "make curves: build/curves/pm")


def _one_axis(fig, ax, path, run, xlabel, ylabel, title, legend=7):
    """Label, grid and save a plot of one axis."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=legend)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(fig, path, f"make curves: build/curves/{run}")


def draw_noise(plt, data, path):
    fig, ax = _figure(plt)
    for c in CORNERS:
        tab, out_uv, bw = data[c]
        ax.loglog(tab["frequency"], [x * 1e9 for x in tab["onoise_spectrum"]], color=COLOUR[c], lw=1,
                  label=f"{CORNER_LABEL[c]}: {out_uv:.0f} uV rms (worst cm), bandwidth {bw:.1f} MHz")
    return _one_axis(fig, ax, path, "noise", "frequency (Hz)", "OUT noise density (nV/rtHz)",
                     "Output noise of the follower into 5 pF, cm = VDD/2")


def draw_psrr(plt, curves, path):
    fig, ax = _figure(plt)
    for label, (ls, col), tab, r in curves:
        ax.semilogx(tab["frequency"], tab["rej"], ls=ls, color=col, lw=1,
                    label=f"{label}: {r:.1f} dB at 1 MHz")
    ax.axhline(30, color="k", ls=":", lw=0.8, label="30 dB at 1 MHz (row psrr_1mhz)")
    return _one_axis(fig, ax, path, "psrr", "frequency (Hz)", "rejection, VDD over OUT (dB)",
                     "Supply rejection of the follower into 5 pF", legend=6.5)


def draw_leak(plt, data, path):
    off, on, off_na, on_na = data
    fig, ax = _figure(plt)
    for pts, lab, col in ((off, f"channel off (largest {off_na:.2f} nA)", "tab:blue"),
                          (on, f"channel on (largest {on_na:.2f} nA)", "tab:red")):
        v, i = zip(*pts)
        ax.semilogy(v, [max(x * 1e9, 1e-4) for x in i], "o-", ms=3, color=col, label=lab)
    ax.axhline(5, color="k", ls="--", lw=0.8, label="limit 5 nA")
    ax.set_xlabel("pin 0 source voltage (V)")
    ax.set_ylabel("|pin current| (nA)")
    ax.set_title("Pin leakage at ff, 85 C, 3.6 V (pad diodes outside)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(fig, path, "make curves: build/curves/leak")


def draw_offset(plt, data, path):
    fig, axes = _figure(plt, 3, 1, sharex=True, sharey=True)
    vals = [x for k in CM_KEYS for x in data[k][0]]
    lo, hi = math.floor(min(vals) * 2) / 2, math.ceil(max(vals) * 2) / 2
    bins = [lo + 0.25 * i for i in range(int(round((hi - lo) / 0.25)) + 1)]
    for ax, k in zip(axes, CM_KEYS):
        v, sigma = data[k]
        ax.hist(v, bins=bins, color=COLOUR[k], edgecolor="white", lw=0.5)
        ax.text(0.01, 0.9, f"{CM_LABEL[k]}: sigma {sigma:.2f} mV, {len(v)} samples",
                transform=ax.transAxes, va="top", fontsize=8)
        ax.set_ylabel("samples", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.yaxis.get_major_locator().set_params(integer=True)
        ax.grid(True, alpha=0.3)
    axes[-1].set_xlabel("offset, OUT minus the pin's source (mV)", fontsize=8)
    axes[0].set_title("Input offset at tt, 30 mismatch samples a common mode", fontsize=10)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(fig, path, "make curves: build/curves/offset")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    runs, doc = argv[1], argv[2]
    try:
        # read every input before drawing anything
        data = {"gm": gm_data(runs), "settle": settle_data(runs), "loop": loop_data(runs),
                "leak": leak_data(runs), "offset": offset_data(runs),
                "noise": noise_data(runs), "psrr": psrr_data(runs)}
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        jobs = [("curve_gm.png", draw_gm, "gm"),
                ("curve_settle.png", draw_settle, "settle"),
                ("curve_settle_error.png", draw_settle_error, "settle"),
                ("curve_loop.png", draw_loop, "loop"),
                ("curve_leak.png", draw_leak, "leak"),
                ("curve_offset.png", draw_offset, "offset"),
                ("curve_noise.png", draw_noise, "noise"),
                ("curve_psrr.png", draw_psrr, "psrr")]
        for name, draw, key in jobs:
            path = os.path.join(doc, name)
            size = draw(plt, data[key], path)
            plt.close("all")
            print(f"wrote {path} ({size} bytes)")
    except CurveError as err:
        print(f"curves: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

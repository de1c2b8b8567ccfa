"""ZEBIN model command bench"""

# Usage, from the project's root under signoff (command bench; SIGNOFF_* set):
#   python3 model/bench.py settle   block runs, fit, model against transistors on the settle steps
#   python3 model/bench.py thd      block runs, fit, THD of the model's 2 Vpp 10 kHz sine
# Block runs are ngspice decks in model/blocks/, each including $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST; everything is written in $SIGNOFF_DIR. Exits 1 when a simulation or the fit
# fails, printing no figure.

import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import thd  # noqa: E402

RSRC = 10.0e3      # ohm, the specification's pin source
BAND = 0.5e-3      # V, the settle bench's band
THD_DT = 0.5       # ns, the model's step in the sine run
F_TAU = 1.0e6      # Hz, where the input delay is read
KMAX = 6           # most poles the step fit tries
# The settle bench's measured edges and final-value times, s
STEPS = [(6.0e-6, 8.9e-6), (12.0e-6, 14.9e-6), (18.0e-6, 20.9e-6), (21.0e-6, 23.9e-6)]
# The step block's 20 mV steps after them: (edge, final-value time, side)
SMALL_STEPS = [(24.0e-6, 25.9e-6, "p"), (28.0e-6, 29.9e-6, "n")]
# The slew block's edges: (edge, end of the window, side, direction)
SLEWS = [(5.0e-6, 7.0e-6, "p", "up"), (7.0e-6, 9.0e-6, "p", "dn"),
         (15.0e-6, 17.0e-6, "n", "up"), (17.0e-6, 19.0e-6, "n", "dn")]
# The slew block's 20 mV steps: (edge, side)
SMALL = [(11.0e-6, "p"), (21.0e-6, "n")]
SMALL_V = 20e-3      # V, their size
SMALL_WIN = 400e-9   # s, the small step's window for the fit


class BenchError(Exception):
    """A simulation that failed or wrote nothing."""


def log(msg):
    print(f"log: {msg}", flush=True)


class Runner:
    """Run the block decks of model/blocks/ in one folder."""

    def __init__(self, root, folder, header, netlist):
        self.root = root
        self.folder = folder
        self.subs = {"HEADER": header, "NETLIST": netlist, "ROOT": root}

    def deck(self, name, **subs):
        """Write model/blocks/NAME.sp with its placeholders filled, run ngspice on it, return its log."""
        with open(os.path.join(self.root, "model", "blocks", name + ".sp")) as f:
            text = f.read()
        for key, val in {**self.subs, **subs}.items():
            text = text.replace(f"@{key}@", val)
        if re.search(r"@[A-Z]+@", text):
            raise BenchError(f"{name}: a placeholder is left in the deck")
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as f:
            f.write(text)
        start = time.monotonic()
        res = subprocess.run(["ngspice", "-b", path], cwd=self.folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
        with open(os.path.join(self.folder, name + ".log"), "w") as f:
            f.write(res.stdout)
        log(f"block {name}: ngspice exit {res.returncode}, {time.monotonic() - start:.1f} s")
        if res.returncode != 0:
            raise BenchError(f"{name}: ngspice exit {res.returncode} (see {name}.log)")
        bad = [ln for ln in res.stdout.splitlines() if "error" in ln.lower()]
        if bad:
            raise BenchError(f"{name}: {bad[0].strip()}")
        return res.stdout

    def path(self, name):
        return os.path.join(self.folder, name)


def block_runs(run, vdd):
    """Simulate the blocks at this corner and fit the model's parameters; return (params, figures)."""
    p = {"VDD": vdd, "RSRC": RSRC}
    fig = {}

    # fit the pin's rppd and the closed T-switch
    run.deck("ron")
    d = fit.read_table(run.path("ron.dat"), 4, min_rows=20)
    v, resd, rsw = d[:, 1], d[:, 2], d[:, 3]
    sw = fit.fit_switch(v, rsw, vdd)
    p.update(RESD=float(np.mean(resd)), GN_SW=sw["gn"], VTN_SW=sw["vtn"], GP_SW=sw["gp"],
             VTP_SW=sw["vtp"])
    fig["resd_kohm"] = p["RESD"] / 1e3
    fig.update(gn_sw_us=sw["gn"] * 1e6, vtn_sw_v=sw["vtn"], gp_sw_us=sw["gp"] * 1e6, vtp_sw_v=sw["vtp"])
    fig["ron_kohm"] = float(np.interp(vdd / 2, v, rsw)) / 1e3
    fig["ron_max_kohm"] = float(np.max(rsw)) / 1e3
    fig["ron_fit_pct"] = sw["err"] * 100

    # find the hand-over, take each pair's gm
    cms = np.round(np.arange(0.1, vdd - 0.1 + 1e-9, 0.2), 4).tolist() + [round(vdd - 0.1, 4)]
    text = run.deck("gm", CMS=" ".join(f"{c:.4f}" for c in cms))
    sel = fit.read_table(run.path("sel"), 4, min_rows=20)
    ho = [fit.handover(sel[:, 0], sel[:, k]) for k in (1, 2)]
    vho = float(np.mean(ho))
    vhw = float(np.mean([fit.handover_width(sel[:, 0], sel[:, k], vho) for k in (1, 2)]))
    g = fit.read_rows(text, "gm_row", 2)
    gm_cm, gm_us = g[:, 0], g[:, 1]
    gm_p, gm_n = fit.side_means(gm_cm, gm_us, vho)
    p.update(VHO=vho, VHW=vhw, GM_P=gm_p * 1e-6, GM_N=gm_n * 1e-6)
    fig.update(vho_v=vho, vhw_mv=vhw * 1e3, gm_p_us=gm_p, gm_n_us=gm_n)

    # take offset, input delay and loop gain at the test common modes and about the hand-over
    bcms = [0.2, vdd / 2, vho - 0.1, vho + 0.1, vdd - 0.2]
    names = ["lo", "mid", "below", "above", "hi"]
    text = run.deck("buf", CMS=" ".join(f"{c:.4f}" for c in bcms))
    vos = fit.read_rows(text, "vos_row", 2)
    tau = fit.read_rows(text, "tau_row", 2)
    if len(vos) != len(bcms) or len(tau) != len(bcms):
        raise BenchError("buf: a common mode is missing from the log")
    vos_p, vos_n = fit.side_means(vos[:, 0], vos[:, 1], vho, margin=0.05)
    p.update(VOS_P=vos_p * 1e-3, VOS_N=vos_n * 1e-3)
    fig.update(vos_p_uv=vos_p * 1e3, vos_n_uv=vos_n * 1e3)
    for name, val in zip(names, vos[:, 1]):
        fig[f"vos_{name}_uv"] = val * 1e3
    t_in = fit.input_tau(float(tau[1, 1]), F_TAU)
    r_in = RSRC + p["RESD"] + 1.0 / float(fit.switch_conductance(vdd / 2, vdd, sw["gn"], sw["vtn"],
                                                                 sw["gp"], sw["vtp"]))
    p["CIN"] = t_in / r_in
    fig["tau_in_ns"] = t_in * 1e9
    fig["cin_pf"] = p["CIN"] * 1e12
    gbw = {}
    for name, c in zip(names, bcms):
        lp = fit.read_table(run.path(f"loop_{c:.4f}"), 3, min_rows=20)
        fig[f"pm_{name}_deg"] = fit.loop_figures(*lp.T)["pm"]
        gbw[name] = fit.low_gbw(*lp.T)
    # The loop's gain at low frequency is gm/(2 pi CC): take CC where each pair passes.
    cc_p = gm_p * 1e-6 / (2 * math.pi * gbw["mid"])
    cc_n = gm_n * 1e-6 / (2 * math.pi * gbw["hi"])
    p["CC"] = (cc_p + cc_n) / 2
    fig["gbw_mhz"] = gbw["mid"] / 1e6
    fig["cc_pf"] = p["CC"] * 1e12

    # take the slew rates each way on each side
    run.deck("slew")
    d = fit.read_table(run.path("slew.dat"), 3, min_rows=100)
    for t0, t1, side, way in SLEWS:
        sr = abs(fit.slew_rate(d[:, 0], d[:, 2], t0, t1, lo=0.2, hi=0.8))
        p[f"SR_{way.upper()}_{side.upper()}"] = sr
        fig[f"sr_{way}_{side}_vus"] = sr / 1e6

    # fit each side's zero and poles to its 20 mV step, weighted at the settling band's scale
    # The poles stand for every pole past the Miller integrator (the output's, the fold's, the
    # mirrors' and the selection cells'), each held once: the model has no other state for them.
    steps = {}
    for t0, side in SMALL:
        t, y = step_window(d, t0)
        steps[side] = (t, y, p[f"GM_{side.upper()}"] / (2 * math.pi * p["CC"]))
    k, fits = fit.fit_loop_order(steps, BAND / SMALL_V, kmax=KMAX)
    p["K"] = k
    fig["poles"] = k
    for side, lf in fits.items():
        u = side.upper()
        p.update({f"FZ_{u}": lf["fz"], f"FP_{u}": lf["fp"]})
        fig.update({f"fz_{side}_mhz": lf["fz"] / 1e6, f"fp_{side}_mhz": lf["fp"] / 1e6,
                    f"step_fit_{side}_pct": lf["err"] * 100})
    return p, fig


def step_window(d, t0):
    """The small step at t0 of the slew block, normalised from its start (0) to its end (1)."""
    t, v = d[:, 0], d[:, 2]
    v0 = float(np.interp(t0 - 1e-9, t, v))
    v1 = float(np.interp(t0 + 1.9e-6, t, v))
    if abs(v1 - v0) < 5e-3:
        raise fit.FitError(f"small step at {t0:.4g} s: no step at the output")
    tt = np.arange(2e-9, SMALL_WIN, 1e-9)
    # Take time from the 1 ns edge's middle.
    return tt - 0.5e-9, (np.interp(t0 + tt, t, v) - v0) / (v1 - v0)


KEYS = ["VDD", "RSRC", "RESD", "GN_SW", "VTN_SW", "GP_SW", "VTP_SW", "CIN", "GM_P", "GM_N", "VOS_P",
        "VOS_N", "VHO", "VHW", "SR_UP_P", "SR_DN_P", "SR_UP_N", "SR_DN_N", "CC", "FZ_P", "FP_P", "FZ_N",
        "FP_N", "K"]


def write_params(path, p):
    """Write the parameter list that the model's benches include, and params.json beside it."""
    missing = [k for k in KEYS if k not in p]
    if missing:
        raise BenchError(f"parameters: {', '.join(missing)} not fitted")
    keys = KEYS + [k for k in ("DT",) if k in p]
    with open(os.path.join(os.path.dirname(path), "params.json"), "w") as f:
        json.dump({k: p[k] for k in keys}, f, indent=1)
    with open(path, "w") as f:
        f.write("// ZEBIN model parameters, fitted by model/bench.py from this corner's block runs\n")
        f.write(",\n".join(f"        .{k}({p[k]:d})" if k == "K" else f"        .{k}({p[k]:.6e})"
                            for k in keys) + "\n")


def run_model(root, folder, p, tb, defines=(), plusparams=(), quiet=False):
    """Compile model/zebin.sv with a bench of model/ and run it in folder."""
    write_params(os.path.join(folder, "zebin_params.svh"), p)
    vvp = os.path.join(folder, tb + ".vvp")
    cmd = ["iverilog", "-g2012", "-I", folder, f"-DZEBIN_VDD={p['VDD']}", "-s", tb, "-o", vvp]
    cmd += [f"-D{d}" for d in defines] + [f"-P{tb}.{k}={v}" for k, v in plusparams]
    cmd += [os.path.join(root, "model", "zebin.sv"), os.path.join(root, "model", tb + ".sv")]
    res = subprocess.run(cmd, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if res.returncode != 0:
        raise BenchError(f"iverilog {tb}: {res.stdout.strip()}")
    start = time.monotonic()
    res = subprocess.run(["vvp", "-n", vvp], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, tb + ".log"), "w") as f:
        f.write(res.stdout)
    if not quiet:
        log(f"model {tb}: vvp exit {res.returncode}, {time.monotonic() - start:.1f} s")
    if res.returncode != 0 or "error" in res.stdout.lower():
        raise BenchError(f"vvp {tb}: exit {res.returncode} (see {tb}.log)")


def settle_times(t, v):
    return [fit.settle_time(t, v, t0, t1, BAND) for t0, t1 in STEPS]


def overshoots(t, v):
    """Overshoot of each settle step, then of the 20 mV steps (V)."""
    return ([fit.overshoot(t, v, t0, t1) for t0, t1 in STEPS]
            + [fit.overshoot(t, v, t0, t1) for t0, t1, _ in SMALL_STEPS])


def main(argv):
    if len(argv) != 2 or argv[1] not in ("settle", "thd"):
        print("usage: model/bench.py settle|thd", file=sys.stderr)
        return 2
    mode = argv[1]
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        print(f"model/bench.py: no corner from signoff ({e})", file=sys.stderr)
        return 1
    root = os.getcwd()
    run = Runner(root, folder, header, netlist)
    start = time.monotonic()
    try:
        p, fig = block_runs(run, vdd)
        if mode == "settle":
            # step the transistors and the model alike
            run.deck("step")
            d = fit.read_table(run.path("step.dat"), 3, min_rows=1000)
            t_tr = settle_times(d[:, 0], d[:, 2])
            o_tr = overshoots(d[:, 0], d[:, 2])
            run_model(root, folder, p, "settle_tb")
            m = fit.read_table(os.path.join(folder, "model_settle.dat"), 3, min_rows=1000)
            t_md = settle_times(m[:, 0], m[:, 2])
            o_md = overshoots(m[:, 0], m[:, 2])
            fig["err_pct"], _ = fit.worst_error_pct(t_md, t_tr)
            # beside it, the settle row's three steps and the hand-over step apart
            fig["err3_pct"], _ = fit.worst_error_pct(t_md[:3], t_tr[:3])
            fig["errho_pct"], _ = fit.worst_error_pct(t_md[3:], t_tr[3:])
            for k, (a, b) in enumerate(zip(t_tr, t_md), start=1):
                fig[f"tr{k}_ns"] = a * 1e9
                fig[f"md{k}_ns"] = b * 1e9
            names = [str(k) for k in range(1, len(STEPS) + 1)] + [s for _, _, s in SMALL_STEPS]
            for name, a, b in zip(names, o_tr, o_md):
                fig[f"tr{name}_ov_mv"] = a * 1e3
                fig[f"md{name}_ov_mv"] = b * 1e3
        else:
            # drive the model with the sine, take its THD over whole cycles
            # A 0.5 ns step: each pole's update is exact for a held input, and the sine moves at most
            # 31 uV a step.
            ncyc = 4
            run_model(root, folder, dict(p, DT=THD_DT), "sine_tb", plusparams=[("NCYC", ncyc)])
            s = fit.read_table(os.path.join(folder, "model_sine.dat"), 2, min_rows=100)
            fig["thd_db"] = thd.thd_db(s[:, 1], ncyc)
    except (fit.FitError, thd.ThdError, BenchError, OSError) as e:
        print(f"log: failed: {e}", flush=True)
        print(f"model/bench.py: {e}", file=sys.stderr)
        return 1
    log(f"whole command: {time.monotonic() - start:.1f} s")
    for k, val in fig.items():
        print(f"{k} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

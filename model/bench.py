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
# The settle bench's measured edges and final-value times, s
STEPS = [(6.0e-6, 8.9e-6), (12.0e-6, 14.9e-6), (18.0e-6, 20.9e-6), (21.0e-6, 23.9e-6)]
# The slew block's edges: (edge, end of the window, side, direction)
SLEWS = [(5.0e-6, 7.0e-6, "p", "up"), (7.0e-6, 9.0e-6, "p", "dn"),
         (15.0e-6, 17.0e-6, "n", "up"), (17.0e-6, 19.0e-6, "n", "dn")]
# The slew block's 20 mV steps: (edge, side)
SMALL = [(11.0e-6, "p"), (21.0e-6, "n")]
SMALL_WIN = 400e-9   # s, the small step's window for the fit
FLIP_T0 = 0.5e-6     # s, the flip block's step
STARVE_T0 = 2.5e-6   # s, the flip block's starving pulse on INP, its start
STARVE_T1 = 2.65e-6  # s, and its end
FEED_T0 = 3.0e-6     # s, the start of the pulse that pushes INP over INM
FEED_T1 = 3.15e-6    # s, and its end
SLOPE_N = 1.3        # the cells' sink devices' slope factor in weak inversion
K_Q = 8.617e-5       # V/K, Boltzmann's constant over the electron charge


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


def block_runs(run, vdd, dynamics=True):
    """Simulate the blocks at this corner and fit the model's parameters; return (params, figures).

    Without dynamics, only the pin path, gm and the buffer's offset and loop are run and fitted; the
    slew, the cells' and folds' transients and the loop's poles keep the model's defaults.
    """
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
    if not dynamics:
        p["STATIC"] = True
        return p, fig

    # take the slew rates each way on each side
    run.deck("slew")
    d = fit.read_table(run.path("slew.dat"), 3, min_rows=100)
    for t0, t1, side, way in SLEWS:
        sr = abs(fit.slew_rate(d[:, 0], d[:, 2], t0, t1, lo=0.2, hi=0.6))
        p[f"SR_{way.upper()}_{side.upper()}"] = sr
        fig[f"sr_{way}_{side}_vus"] = sr / 1e6
    p["IT"] = p["CC"] * float(np.mean([p[f"SR_{w}_{s}"] for w in ("UP", "DN") for s in ("P", "N")]))
    fig["it_ua"] = p["IT"] * 1e6

    # step the input stage's common mode down across the hand-over, then starve and feed INP's side
    # Columns: time, each branch's n drain, p drain, gate and output current, the n mirror's gates, the p
    # pair's tail and drains, the summing stage's mirror gate.
    run.deck("flip", CHI=f"{vho + 0.2:.4f}", CLO=f"{vho - 0.2:.4f}")
    d = fit.read_table(run.path("flip"), 15, min_rows=100)
    t = d[:, 0]
    p["NUT"] = SLOPE_N * K_Q * (temperature(run.subs["HEADER"]) + 273.15)
    settled = int(np.searchsorted(t, STARVE_T0 - 50e-9))

    # fit the cells' clamps on the n drains, whose inputs are known: In/2 while balanced, none while starved
    # A losing drain sits on its clamp, which feeds its sink what its input lacks; the cell's sinks and
    # its output device pass one current. The n input starves in branch A while INP is pulled under INM,
    # in branch B while INP is pushed over it.
    full = int(np.searchsorted(t, STARVE_T1 - 1e-9))
    fed = int(np.searchsorted(t, FEED_T1 - 1e-9))
    p["IT_N"] = float(np.mean(d[0, [4, 8]])) * 2
    cl = [fit.fit_clamp(float(d[settled, k]), float(d[settled, k + 3]) - p["IT_N"] / 2,
                        float(d[s, k]), float(d[s, k + 3]), p["NUT"]) for k, s in ((1, full), (5, fed))]
    p["BCL"] = float(np.mean([c["b"] for c in cl]))
    p["VCL"] = float(np.mean([c["vcl"] for c in cl]))

    # take the p side's excess from the starved p drain: what its sink passes beyond its clamp
    def clamp_i(v):
        return float(fit.diode_current(-v, p["BCL"], -p["VCL"], p["NUT"]))
    iex = float(np.mean([d[full, 4] - clamp_i(d[full, 2]), d[fed, 8] - clamp_i(d[fed, 6])]))
    if iex <= 0:
        raise fit.FitError("flip: the starved p drains show no excess over their clamps")
    p["IEX_R"] = iex / p["IT"]
    # take the p tail from what a balanced cell passes: Ip/2 + IEX before the pulse
    # While INP starves, branch B passes its unfold source whole: the fold's cascode is off.
    p["IT_P"] = (float(np.mean(d[settled, [4, 8]])) - iex) * 2
    p["IU"] = float(d[full, 8])
    fig.update(iex_ua=iex * 1e6, it_n_ua=p["IT_N"] * 1e6, it_p_ua=p["IT_P"] * 1e6, iu_ua=p["IU"] * 1e6,
               bcl_uav2=p["BCL"] * 1e6, vcl_v=p["VCL"])

    # fill INP's fold node: TP drops with INP and its charge overfills DPP; the node empties at the pulse's end
    # With INP's p device off the node empties at IF over its capacitance; TP's share is in the rise.
    pulse = (t > STARVE_T0) & (t < STARVE_T1)
    p["EFMAX"] = float(np.max(d[pulse, 12]) - d[settled, 12])
    d_tp = float(d[settled, 11] - np.min(d[pulse, 11]))
    if p["EFMAX"] <= 0 or d_tp <= 0:
        raise fit.FitError("flip: the starving pulse moved neither TP down nor DPP up")
    after = (t > STARVE_T1) & (t < STARVE_T1 + 100e-9)
    p["CF"] = fit.ramp_capacitance(t[after], d[after, 12], STARVE_T1, STARVE_T1 + 100e-9,
                                   p["IU"] - iex, lo=0.1, hi=0.6)
    p["CT"] = p["CF"] * p["EFMAX"] / d_tp

    # take the p device's fall in current as DPP stays up: the node's decay while the pulse holds
    ef = d[:, 12] - d[settled, 12]
    k0 = int(np.searchsorted(t, t[int(np.argmax(np.where(pulse, ef, -np.inf)))] + 20e-9))
    k1 = int(np.searchsorted(t, STARVE_T1 - 1e-9))
    p["GF"] = p["CF"] / fit.decay_time(t[k0], ef[k0], t[k1], ef[k1])
    fig.update(efmax_v=p["EFMAX"], cf_pf=p["CF"] * 1e12, ct_pf=p["CT"] * 1e12, gf_us=p["GF"] * 1e6)

    # fit the fold cascode from DPM: IF - IT_P/2 at the node's level, IF with INM's p device off (the pulse)
    i_f = p["IU"] - iex
    c = fit.fit_diode(0.0, i_f - p["IT_P"] / 2, float(d[settled, 13] - d[full, 13]), i_f, p["NUT"])
    p.update(BC=float(c["b"]), VTC=float(c["vt"]))
    # take the fold nodes' lowest level in the block under their level
    # Its p device off, a node falls until its cascode passes the whole sink; its drain, on the clamp,
    # keeps the cascode saturated, so the node goes no deeper.
    p["EFMIN"] = float(min(np.min(d[:, 12]), np.min(d[:, 13])) - d[settled, 12])
    if p["EFMIN"] >= 0:
        raise fit.FitError("flip: DPP did not fall under its level with the p pair off")
    fig.update(bc_uav2=p["BC"] * 1e6, vtc_mv=p["VTC"] * 1e3)

    # fit each cell's sinks on their output: half the tail while balanced, the whole tail while fed
    # Take the p drain's floor as its fold node's level (the cascode in triode); the clamp keeps the
    # drain far above it. Take both drains' capacitance from the p drain's steepest fall as the pulse
    # starves it, while its sink still passes about what it passed.
    cells = []
    for k, s_full in ((1, fed), (5, full)):
        vn, vp, g, i = d[:, k], d[:, k + 1], d[:, k + 2], d[:, k + 3]
        c = fit.fit_diode(g[settled], i[settled], g[s_full], i[s_full], p["NUT"])
        c["vgsf"] = vp[settled] - g[settled]
        c["cd"] = fit.fall_capacitance(t, vp, STARVE_T0 if k == 1 else FEED_T0, i[settled])
        c["flip"] = fit.first_fall(t[t < STARVE_T0], (vn - vp)[t < STARVE_T0], FLIP_T0)
        cells.append(c)
    p.update(BW=float(np.mean([c["b"] for c in cells])), VTW=float(np.mean([c["vt"] for c in cells])),
             VGSF=float(np.mean([c["vgsf"] for c in cells])))
    p["VFP"] = float(np.mean(d[settled, [12, 13]])) + p["EFMIN"]
    p["CP"] = p["CN"] = float(np.mean([c["cd"] for c in cells]))
    fig.update(flip_ns=float(np.mean([c["flip"] for c in cells])) * 1e9, bw_uav2=p["BW"] * 1e6, vtw_v=p["VTW"], vgsf_v=p["VGSF"], vfp_v=p["VFP"],
               cp_ff=p["CP"] * 1e15, cn_ff=p["CN"] * 1e15)

    # fit the n pair's mirror: the full tail on DNM while INP starves, half on DNP before, DNP's return after
    m = fit.fit_diode(vdd - d[settled, 9], p["IT_N"] / 2, vdd - d[full, 10], p["IT_N"], p["NUT"])
    after = t > STARVE_T1
    p.update(BM=float(m["b"]), VTM=float(m["vt"]))
    p["CM"] = fit.ramp_capacitance(t[after], vdd - d[after, 9], STARVE_T1, t[-1], p["IT_N"] / 2, lo=0.1, hi=0.5)
    fig.update(bm_uav2=p["BM"] * 1e6, vtm_v=p["VTM"], cm_pf=p["CM"] * 1e12)

    # fit the summing stage's mirror on IB: its diode at the balanced and the whole current (INP starved)
    # While INP is fed, IB falls to what branch B's clamps pass and the diode's gate drifts off; take its
    # capacitance from the charge that IB less the diode's own current brings it on the way back.
    ib, vsg = d[:, 8], vdd - d[:, 14]
    mf = fit.fit_diode(vsg[settled], ib[settled], vsg[full], ib[full], p["NUT"])
    p.update(BMF=float(mf["b"]), VTMF=float(mf["vt"]))
    back = (t >= FEED_T1) & (t <= FEED_T1 + 100e-9)
    i_ex = ib[back] - fit.diode_current(vsg[back], p["BMF"], p["VTMF"], p["NUT"])
    p["CMF"] = fit.charge_capacitance(t[back], i_ex, vsg[back], FEED_T1, FEED_T1 + 100e-9)
    g_f = (fit.diode_current(vsg[settled] + 1e-3, p["BMF"], p["VTMF"], p["NUT"])
           - fit.diode_current(vsg[settled] - 1e-3, p["BMF"], p["VTMF"], p["NUT"])) / 2e-3
    f_fold = g_f / (2 * math.pi * p["CMF"])
    fig.update(bmf_uav2=p["BMF"] * 1e6, vtmf_v=p["VTMF"], cmf_pf=p["CMF"] * 1e12,
               vsgf_starved_v=float(np.min(vsg[back])), f_fold_mhz=f_fold / 1e6)

    # fit each side's zero and poles to its small step, the n side's through its mirror's known pole
    # Only IB passes the summing stage's mirror: its pole comes with a zero at twice its frequency.
    g_m = (fit.diode_current(vdd - d[settled, 9] + 1e-3, p["BM"], p["VTM"], p["NUT"])
           - fit.diode_current(vdd - d[settled, 9] - 1e-3, p["BM"], p["VTM"], p["NUT"])) / 2e-3
    f_mirror = g_m / (2 * math.pi * p["CM"])
    fig["f_mirror_mhz"] = f_mirror / 1e6
    d = fit.read_table(run.path("slew.dat"), 3, min_rows=100)
    for t0, side in SMALL:
        t, y = step_window(d, t0)
        lf = fit.fit_loop_step(t, y, (gm_p if side == "p" else gm_n) * 1e-6 / (2 * math.pi * p["CC"]),
                               fixed=[f_fold] + ([] if side == "p" else [f_mirror]),
                               fixed_zeros=[2 * f_fold])
        u = side.upper()
        p.update({f"FZ_{u}": lf["fz"], f"P2_{u}": lf["p2"], f"P3_{u}": lf["p3"], f"P4_{u}": lf["p4"]})
        fig.update({f"fz_{side}_mhz": lf["fz"] / 1e6, f"p2_{side}_mhz": lf["p2"] / 1e6,
                    f"p3_{side}_mhz": lf["p3"] / 1e6, f"p4_{side}_mhz": lf["p4"] / 1e6,
                    f"step_fit_{side}_pct": lf["err"] * 100})

    return p, fig


def temperature(header):
    """The corner's temperature (C) from the header's .temp card."""
    try:
        with open(header) as f:
            m = re.search(r"^\.temp\s+(\S+)", f.read(), re.M | re.I)
    except OSError as e:
        raise BenchError(f"header: {e.strerror}") from e
    if not m:
        raise BenchError("header: no .temp card")
    return float(m.group(1))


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


def write_params(path, p):
    """Write the parameter list that the model's benches include.

    A fit of the static blocks alone (p["STATIC"]) leaves the parameters it has no run for to the
    model's defaults; any other fit must hold every parameter.
    """
    keys = ["VDD", "RSRC", "RESD", "GN_SW", "VTN_SW", "GP_SW", "VTP_SW", "CIN", "GM_P", "GM_N",
            "IT", "IT_N", "IT_P", "VOS_P", "VOS_N", "VHO", "VHW", "BM", "VTM", "CM", "BMF", "VTMF", "CMF",
            "IEX_R", "IU", "CT", "CF", "EFMAX", "GF", "EFMIN", "BC", "VTC", "BW", "VTW", "NUT", "VGSF", "VFP", "CN", "CP", "BCL", "VCL",
            "SR_UP_P", "SR_DN_P", "SR_UP_N", "SR_DN_N", "CC", "FZ_P", "P2_P", "P3_P", "P4_P",
            "FZ_N", "P2_N", "P3_N", "P4_N"]
    keys += [k for k in ("DT",) if k in p]
    if p.get("STATIC"):
        keys = [k for k in keys if k in p]
    with open(os.path.join(os.path.dirname(path), "params.json"), "w") as f:
        json.dump(dict({k: p[k] for k in keys}, **({"STATIC": True} if p.get("STATIC") else {})), f, indent=1)
    with open(path, "w") as f:
        f.write("// ZEBIN model parameters, fitted by model/bench.py from this corner's block runs\n")
        f.write(",\n".join(f"        .{k}({p[k]:.6e})" for k in keys) + "\n")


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
        # fit the static blocks alone for the sine
        # A 2 Vpp 10 kHz sine moves at most 0.063 V/us, some fifty times below the slew rates.
        p, fig = block_runs(run, vdd, dynamics=(mode == "settle"))
        if mode == "settle":
            # step the transistors and the model alike
            run.deck("step")
            d = fit.read_table(run.path("step.dat"), 3, min_rows=1000)
            t_tr = settle_times(d[:, 0], d[:, 2])
            run_model(root, folder, p, "settle_tb")
            m = fit.read_table(os.path.join(folder, "model_settle.dat"), 3, min_rows=1000)
            t_md = settle_times(m[:, 0], m[:, 2])
            fig["err_pct"], _ = fit.worst_error_pct(t_md, t_tr)
            # beside it, the settle row's three steps and the hand-over step apart
            fig["err3_pct"], _ = fit.worst_error_pct(t_md[:3], t_tr[:3])
            fig["errho_pct"], _ = fit.worst_error_pct(t_md[3:], t_tr[3:])
            for k, (a, b) in enumerate(zip(t_tr, t_md), start=1):
                fig[f"tr{k}_ns"] = a * 1e9
                fig[f"md{k}_ns"] = b * 1e9
        else:
            # drive the model with the sine, take its THD over whole cycles
            # A 0.5 ns step keeps every update within 8 % of its fastest time constant.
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

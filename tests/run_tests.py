#!/usr/bin/env python3
"""Known-answer tests for the measurements written in ZEBIN's bench decks.

Each case takes the real deck benches/BENCH.sp unchanged, puts the kit header in front (the shape
that signoff writes at the tt corner), inlines the deck's `.include $ROOT/benches/...` files,
replaces its `.include $ROOT/design/...` lines with stub netlists from tests/cases/ (ideal elements
whose answer is known in closed form), writes $ROOT as the project's root, runs ngspice in batch in
a temporary folder, reads the "name = value" lines and compares them with the known answer. A
must-fail case passes only if the guarded figures are absent, the run failed (non-zero exit or an
ngspice error line) and the deck's message is in the log. A case that cannot run fails, and so does
one whose built input (the scan bench's co-simulation model, from `make rtl`) is missing.
The deck's lines are not altered, the .control section least of all. signoff is not involved, but
a case may name its bench's post (the line in signoff/zebin.toml), which runs after a clean ngspice
run with SIGNOFF_DIR set to the run's folder; its figures join the deck's.

A case that shows a fault of its deck stays in as a listed miss ("miss": the fault): it is run,
printed as MISS and listed, and fails the run once it passes (the listing must then go).

Usage: python3 tests/run_tests.py [-k SUBSTRING] [--keep]   (from the project's root)
Exit 1 when a case fails; listed misses alone leave it 0.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES_DIR = os.path.join(ROOT, "tests", "cases")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
MODELS = f"{PDK_ROOT}/{PDK}/libs.tech/ngspice/models"
VDD, VCORE = 3.3, 1.2        # the tt corner
TIMEOUT_S = 120

# ---- known answers (closed form) ----------------------------------------------------------


def lag_last_crossing(tau, step, edge=10e-9, band=0.5e-3):
    """First-order lag driven by a linear edge of `edge` s and height `step` V: the last time,
    from the edge's start, that the error exceeds `band`. After the edge the error is
    (step tau/edge)(1 - exp(-edge/tau)) exp(-(t - edge)/tau)."""
    e0 = step * tau / edge * (1.0 - math.exp(-edge / tau))
    return edge + tau * math.log(e0 / band)


# Each pin carries a 57.7 um square cap_cmim (5 pF) beside its 10 kOhm source: 1.5 fF/um^2 of area
# and 0.04 fF/um of edge, the kit's typical cmim figures, give 5.003 pF, a 50.03 ns pole ahead of
# the stub's lag.
PIN_RC = 10e3 * (1.5e-15 * 57.7 ** 2 + 40e-18 * 4 * 57.7)


def lag2_last_crossing(tau, step, t1=PIN_RC, edge=10e-9, band=0.5e-3):
    """Two first-order lags (t1, then tau) driven by a linear edge of `edge` s and height `step`
    V: the last time, from the edge's start, that the error exceeds `band`. With the step
    response's integral R(t) = t - t1 - tau + (t1^2 exp(-t/t1) - tau^2 exp(-t/tau))/(t1 - tau),
    the error after the edge is step (1 - (R(t) - R(t - edge))/edge), a sum of two decaying
    exponentials, found by bisection."""
    def r(t):
        return t - t1 - tau + (t1 ** 2 * math.exp(-t / t1) - tau ** 2 * math.exp(-t / tau)) / (t1 - tau)

    def err(t):
        return step * (1 - (r(t) - r(t - edge)) / edge)
    lo, hi = edge, edge + 60 * max(t1, tau)
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if err(mid) > band else (lo, mid)
    return lo


def settle_answer(taus, near=None):
    t = [lag2_last_crossing(tau, 0.5) * 1e9 for tau in taus]
    ans = {"t_ns": max(t), "t1_ns": t[0], "t2_ns": t[1], "t3_ns": t[2],
           "handover_ns": lag2_last_crossing(taus[2], 0.5) * 1e9}
    if near:
        # steps past the hand-over: down to 20 and 50 mV under it from 0.5 V over it, up likewise
        names = ("down20_ns", "down50_ns", "up20_ns", "up50_ns")
        tn = [lag2_last_crossing(tau, 0.5 + d) * 1e9 for tau, d in zip(near, (0.02, 0.05, 0.02, 0.05))]
        ans.update(dict(zip(names, tn)))
        ans["near_ns"] = max(tn)
    return ans


def gm_grid(vdd=VDD):
    """The bench's common-mode grid: 0.1 V to VDD - 0.1 V in 100 mV steps."""
    lo, hi = 0.1, vdd - 0.1
    n = math.floor((hi - lo) / 0.1 + 1.5)
    return [min(lo + k * 0.1, hi) for k in range(n)]


def gm_handover(hoa, hob):
    """The bench's hand-over: each cell's last change to the n side on the coarse grid, linearly
    interpolated (drains as tests/cases/gm_stages.sp draws them), and their mean; None if a cell
    never changes."""
    grid = gm_grid()
    da = [math.sin(2 * math.pi * (c - hoa) / 0.4) if c < hoa else c - hoa for c in grid]
    db = [c - hob for c in grid]
    out = []
    for d in (da, db):
        h = None
        for k in range(1, len(grid)):
            if d[k - 1] <= 0 < d[k]:
                h = grid[k - 1] + 0.1 * d[k - 1] / (d[k - 1] - d[k])
        if h is None:
            return None
        out.append(h)
    return sum(out) / 2


def gm_answer(g0, ga, vos, hoa, hob, gd=0.0, hd=2.0):
    lo, hi = 0.1, VDD - 0.1
    ho = gm_handover(hoa, hob)
    fine = [ho - 0.1 + j * 0.005 for j in range(41)]
    cms = gm_grid() + [c for c in fine if lo <= c <= hi]
    g = [g0 * (1 + ga * math.cos(math.pi * (c - 1.0))) * (1 - gd * math.exp(-((c - hd) / 0.01) ** 2))
         for c in cms]
    # Servo loop gain: 1 kOhm x gm x rx (1 GOhm) x gout (1 mS); |INP - INM| = vos L/(1 + L).
    vid = [abs(vos) * (1e3 * x * 1e9 * 1e-3) / (1 + 1e3 * x * 1e9 * 1e-3) * 1e3 for x in g]
    mean = sum(g) / len(g)
    return {"ripple_pct": (max(g) - min(g)) / mean * 100, "mean_us": mean * 1e6,
            "min_us": min(g) * 1e6, "max_us": max(g) * 1e6, "vid_max_mv": max(vid), "ho_v": ho}


def pm_answer(a0, f1, f2):
    mag = lambda f: abs(a0) / math.sqrt((1 + (f / f1) ** 2) * (1 + (f / f2) ** 2))
    lo, hi = 1.0, 1e9
    for _ in range(200):                      # |A(fu)| = 1, by bisection in log frequency
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    fu = math.sqrt(lo * hi)
    pm = 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2))
    return {"pm_deg": pm, "ugf_mhz": fu / 1e6, "a0_db": 20 * math.log10(mag(1.0))}


def bbm_answer(p, vdd=VDD):
    """benches/bbm.sp on tests/cases/bbm_ideal.sp: change A (0 -> 1) before tmid, B (1 -> 0)
    after it. Both SW pins cross VCORE/2 exactly one dead clock (20 ns) apart; a gate edge is a
    ramp of tr, so it crosses a level L rising at tr L/VDD after its start, falling at
    tr (VDD - L)/VDD; the shunt gate SH is VDD - ON, delayed by dsf (falling) or dsr (rising)."""
    tr, lo, hi = p["tr"], 0.5 / vdd, (vdd - 0.5) / vdd
    out = {}
    for w in ("a", "b"):
        df, dsf, dsr = p["df" + w], p["dsf" + w], p["dsr" + w]
        bbm = 20e-9 + p["dr"] - df                              # ON rise less ON fall
        sh_open = (p["dnbf"] + tr * lo) - (p["dr"] + tr * hi + dsf)  # ONB less SH, both falling
        sh_close = (dsr + tr * lo) - tr * hi                    # SH up 0.5 V less ON down 0.5 V
        out[w] = (bbm * 1e9, sh_open * 1e9, sh_close * 1e9)
    a, b = out["a"], out["b"]
    ans = {"bbm_ns": min(a[0], b[0]), "bbm_a_ns": a[0], "bbm_b_ns": b[0],
           "shunt_open_ns": min(a[1], b[1]), "shunt_close_ns": min(a[2], b[2])}
    ans["shunt_margin_ns"] = min(ans["shunt_open_ns"], ans["shunt_close_ns"])
    return ans


KB, T27 = 1.380649e-23, 300.15         # the header's .temp 27


def noise_answer(r1, c1, rn, k0, k1, vdd=VDD, rs=10e3):
    """benches/noise.sp on tests/cases/noise_rc.sp: every source shares the lag of corner fc, and
    the deck integrates from 1 Hz to 10 fc: 4kT R fc (atan(10) - atan(1/fc)) for each R."""
    rt = rs + r1
    fc = 1 / (2 * math.pi * rt * c1)
    band = fc * (math.atan(10) - math.atan(1 / fc))
    own = [4 * KB * T27 * (r1 + rn * (k0 + k1 * cm) ** 2 * rt ** 2) * band
           for cm in (0.2, vdd / 2, vdd - 0.2)]
    return {"out_uv": math.sqrt(max(own)) * 1e6, "src_uv": math.sqrt(4 * KB * T27 * rs * band) * 1e6,
            "bw_mhz": fc / 1e6}


def psrr_answer(a, fhp):
    rej = lambda f: -20 * math.log10(abs(a) * (f / fhp) / math.sqrt(1 + (f / fhp) ** 2))
    return {"psrr_1khz_db": rej(1e3), "psrr_1mhz_db": rej(1e6)}


# ---- cases ------------------------------------------------------------------------------
# params: header .param lines (the deck's row parameters, then the stubs' own).
# expect: figure -> (known answer, tolerance, "abs" or "rel").
# fail: (figures that must not be printed with a value, a regular expression the log must match).

def settle_case(name, taus, about, near=None, hoa=2.33, hob=2.31, busoff=0):
    near = near or (taus[2],) * 4
    params = dict(vref=0.9, tau1=taus[0], tau2=taus[1], tau3=taus[2], tw1=10.5e-6, tw2=16.5e-6,
                  tau5=near[0], tau6=near[1], tau7=near[2], tau8=near[3], hoa=hoa, hob=hob,
                  busoff=busoff)
    case = dict(name=name, deck="settle", stubs=["settle_lag.sp"], about=about, params=params)
    expect = {k: (v, 0.005, "rel") for k, v in settle_answer(taus, near).items()}
    expect["ho_lo_v"] = (min(hoa, hob), 0.0005, "abs")
    expect["ho_hi_v"] = (max(hoa, hob), 0.0005, "abs")
    case["expect"] = expect
    return case


def settle_fail(name, about, message, vref=0.9, tau=None, guard=None, **kw):
    case = settle_case(name, (40e-9, 100e-9, 150e-9), about, **kw)
    case["params"]["vref"] = vref
    if tau is not None:
        case["params"].update({k: tau for k in ("tau1", "tau2", "tau3", "tau5", "tau6", "tau7", "tau8")})
    expect = case.pop("expect")
    case["fail"] = (guard or list(expect), message)
    return case


def idd_case(name, i, c, about):
    exp = {"i_ua": (max(i) * 1e6, 0.002, "rel"), "icore_ua": (max(c) * 1e6, 0.002, "rel")}
    exp.update({f"i{k + 1}_ua": (x * 1e6, 0.002, "rel") for k, x in enumerate(i)})
    return dict(name=name, deck="idd", stubs=["idd_levels.sp"], about=about, expect=exp,
                params=dict(vref=0.9, i1=i[0], i2=i[1], i3=i[2], c1=c[0], c2=c[1], c3=c[2]))


def handover_case(name, hoa, hob, about, vref=0.9, fail=None):
    """The handover bench on a stub whose cells change at PAD0 = hoa, hob, with 20 nA into the pin
    and OUT = PAD0 + 1 mV + 5 mV/V (PAD0 - 2.4 V)."""
    iin, va, vb = 20e-9, 1e-3, 5e-3
    params = dict(vref=vref, iin=iin, va=va, vb=vb, hoa=hoa, hob=hob)
    case = dict(name=name, deck="handover", stubs=["handover_linear.sp"], about=about,
                params=params)
    if fail:
        case["fail"] = (["vos_mv", "step_mv", "below_mv", "above_mv", "cm_v"], fail)
        return case
    drop = iin * 10e3
    lo = VDD - 1.4                                # a cell on the n side from the sweep's start
    hoa, hob = (hob if hoa < lo else hoa), (hoa if hob < lo else hob)
    cma, cmb = hoa + drop, hob + drop             # the source where each pad voltage is reached
    cml, cmu, cmh = min(cma, cmb) - 0.1, max(cma, cmb) + 0.1, (cma + cmb) / 2
    vos = lambda src: (va + vb * (src - drop - 2.4) - drop) * 1e3
    case["expect"] = {"vos_mv": (vos(cmh), 0.002, "abs"), "step_mv": (vos(cmu) - vos(cml), 0.002, "abs"),
                      "below_mv": (vos(cml), 0.002, "abs"), "above_mv": (vos(cmu), 0.002, "abs"),
                      "cm_v": (cmh, 0.0005, "abs")}
    return case


def gm_case(name, g0, ga, vos, about, hoa=2.33, hob=2.31, gd=0.0, hd=2.0):
    params = dict(vref=0.9, g0=g0, ga=ga, vos=vos, hoa=hoa, hob=hob, gd=gd, hd=hd)
    case = dict(name=name, deck="gm", stubs=["bias_ideal.sp", "gm_stages.sp"], about=about,
                params=params)
    ans = gm_answer(g0, ga, vos, hoa, hob, gd, hd) if gm_handover(hoa, hob) is not None else None
    if ans is None:
        case["fail"] = (["ripple_pct", "mean_us", "min_us", "max_us", "vid_max_mv", "ho_v"],
                        "Error: gm: a cell never changed to the n side; no figure")
        return case
    case["expect"] = {"ripple_pct": (ans["ripple_pct"], 0.05, "abs"),
                      "mean_us": (ans["mean_us"], 0.002, "rel"),
                      "min_us": (ans["min_us"], 0.002, "rel"),
                      "max_us": (ans["max_us"], 0.002, "rel"),
                      "vid_max_mv": (ans["vid_max_mv"], 0.01, "rel"),
                      "ho_v": (ans["ho_v"], 0.0005, "abs")}
    return case


def bbm_case(name, about, **kw):
    # Gate edges of 5 ns: the deck's 0.5 ns steps then sample each 0.5 V crossing on the ramp
    # itself, and the shunt's order moves by about 1.7 ns if a level is mistaken for VDD/2.
    p = dict(tr=5e-9, dr=1e-9, dnbf=3e-9, dnbr=0.5e-9, tmid=6e-6, stuck=0, tstuck=5.01e-6)
    p.update(kw)
    if p["stuck"]:
        return dict(name=name, deck="bbm", stubs=["bbm_ideal.sp"], about=about, params=p,
                    fail=(list(bbm_answer({**p, **{k: 0 for k in
                                                   ("dfa", "dfb", "dsfa", "dsfb", "dsra", "dsrb")
                                                   if k not in p}})),
                          "Error: bbm: a channel did not switch"))
    return dict(name=name, deck="bbm", stubs=["bbm_ideal.sp"], about=about, params=p,
                expect={k: (v, 0.02 if k.startswith("bbm") else 0.1, "abs")
                        for k, v in bbm_answer(p).items()})


def leak_case(name, koff, kon, about, stuck=0):
    off, on = koff * VDD * 1e9, kon * VDD * 1e9          # nA: off at the pin's VDD, on at 0 V
    case = dict(name=name, deck="leak", stubs=["leak_pin.sp"], about=about,
                params=dict(koff=koff, kon=kon, stuck=stuck))
    if stuck:
        case["fail"] = (["max_na", "off_na", "on_na"],
                        "Error: leak: channel 0 was not off in run 1 and on in run 2")
    else:
        case["expect"] = {"max_na": (max(off, on), 0.002, "rel"), "off_na": (off, 0.002, "rel"),
                          "on_na": (on, 0.002, "rel")}
    return case


def vcore_case(name, a, b, g, about, stub="vcore_pins.sp"):
    params = {**{f"a{k}": x for k, x in enumerate(a)}, **{f"b{k}": x for k, x in enumerate(b)},
              **{f"g{k}": x for k, x in enumerate(g)}}
    case = dict(name=name, deck="vcore_off", stubs=[stub], about=about, params=params)
    if stub != "vcore_pins.sp":
        # The pin figures do not need the gates and are printed; the ngspice error voids the run
        # (signoff voids a run on any ngspice error), and on_max_v must be missing.
        case["fail"] = (["on_max_v"], r"x1\.on0")
        return case
    absent, present = max(abs(x) for x in a), max(abs(x) for x in b)
    case["expect"] = {"max_na": (max(absent, present), 0.002, "rel"),
                      "absent_na": (absent, 0.002, "rel"), "present_na": (present, 0.002, "rel"),
                      "on_max_v": (max(g), 0.001, "abs")}
    return case


HBM_CLAMP_OHM = 1000 + 1            # the clamp stub behind the bench's 1 Ohm pad and bond wire
HBM_POST = None


def hbm_post(deck):
    """The post command that signoff/zebin.toml gives the bench: the test runs that very line."""
    import tomllib
    global HBM_POST
    if HBM_POST is None:
        with open(os.path.join(ROOT, "signoff", "zebin.toml"), "rb") as f:
            HBM_POST = {b["name"]: b.get("post") for b in tomllib.load(f).get("bench", [])}
    return HBM_POST[deck]


def hbm_case(name, deck, about, f1, f2, r, trp, vb, vb2, vg, vov, rn=-0.3, ll=0.45e-6,
             stub="hbm_forced.sp", hid=0, fast=0):
    """An HBM bench on tests/cases/hbm_forced.sp with the rail clamp a 1 kOhm resistor, then the
    bench's post (the stress reader). The unpowered zaps (hbm_pos, hbm_neg) hold the rail at 0 V
    plus its triangle, the powered ones (hbm_src_*) at VDD. Two short devices (l {ll}) see vb at
    300 ns and vb2 at 150 ns across drain and source (gate at 0 V); the T-switches' 0.6 um devices
    see NODEk; the n pair's device has its gate vov above source and drain, and its gate at vg
    above its body at 200 ns."""
    pos, powered = deck.endswith("pos"), deck.startswith("hbm_src")
    vdd0 = VDD if powered else 0.0
    fb = -1.0 if pos else 0.5
    params = dict(rel=1 if pos else 0, fb=fb, f1=f1, f2=f2, r=r, rn=rn, trp=trp, vdd0=vdd0,
                  vb=vb, vb2=vb2, vg=vg, vov=vov, ll=ll, hid=hid, fast=fast)
    case = dict(name=name, deck=deck, stubs=[stub, "hbm_clamp_stub.sp"], about=about,
                params=params, no_io=True, post=hbm_post(deck))
    fig = "over_v" if pos else "min_v"
    figures = [fig, "vdd_peak_v", "clamp_peak_ma", "vds_v", "oxide_v"]
    if stub != "hbm_forced.sp":
        # The rail's figures need no NODE0 and are printed; the ngspice error voids the run.
        case["fail"] = ([fig, "node_peak_v", "vds_v", "oxide_v"], r"x1\.node0")
        return case
    if fast:
        case["fail"] = (figures, f"Error: {deck}: the transient stopped at .* short of")
        return case
    if hid:
        case["fail"] = (["vds_v", "oxide_v"], r"nets not saved by the run: x1\.hid")
        return case
    rail = lambda t: vdd0 + (r if abs(trp - t) < 1e-9 else 0.0)
    node = ([vdd0 + fb, rail(150e-9) + f1, rail(300e-9) + f2] if pos else [fb, f1, f2])
    vdd_hi, vdd_lo = vdd0 + max(r, 0.0), vdd0 + min(rn, 0.0)
    exp = {fig: (max(f1, f2) if pos else min(f1, f2), 0.002, "abs"),
           "vdd_peak_v": (vdd_hi, 0.002, "abs"),
           "clamp_peak_ma": (max(abs(vdd_hi), abs(vdd_lo)) / HBM_CLAMP_OHM * 1e3, 0.003, "rel")}
    if pos:
        exp["node_peak_v"] = (max(node), 0.002, "abs")
    else:
        exp["vdd_low_v"] = (vdd_lo, 0.002, "abs")
    if powered:
        # The rail's triangle charges the board's 100 nF a few tenths of a volt over the supply,
        # and the supply diode (is 1 mA) then sinks its whole saturation current.
        exp["rail_rise_v"] = (vdd_hi - VDD, 0.002, "abs")
        exp["supply_min_ma"] = (-1.0, 0.01, "abs")
    else:
        exp["vdd_over_supply_v"] = (vdd_hi - VDD, 0.002, "abs")
    # the reader: short devices only for vds_v; gate-to-body of the n pair only while off
    exp["vds_v"] = (max(vb, vb2) if ll < 0.6e-6 else 0.0, 0.003, "abs")
    pair = vov if vov >= 1.0 else max(vg, vov)
    exp["oxide_v"] = (max(vb, vb2, max(abs(x) for x in node), pair), 0.003, "abs")
    case["expect"] = exp
    return case


def xtalk_case(name, ki, kq, about, drift=0.0, a3=0.0, gates=0):
    case = dict(name=name, deck="xtalk", stubs=["xtalk_couple.sp"], about=about,
                params=dict(ki=ki, kq=kq, drift=drift, a3=a3, gates=gates))
    if gates:
        case["fail"] = (["db", "src_vpp", "out_uvpp"],
                        "Error: xtalk: channel 0 not on, channel 1 not off")
    else:
        # Pin 1's source is 1 Vpp; the pin sees it through 10 kOhm into its 5 pF (a cap_cmim 57.7 um
        # square, 1.5 fF/um^2 at typical), so PAD1 carries the source through that pole.
        h_pin = 1 / (1 + 2j * math.pi * 1e6 * 10e3 * 57.7 ** 2 * 1.5e-15)
        k = abs((ki + kq * (1 - 1j) / 2) * h_pin)
        case["expect"] = {"db": (20 * math.log10(k), 0.02, "abs"),
                          "src_vpp": (1.0, 0.001, "rel"), "out_uvpp": (k * 1e6, 0.003, "rel")}
    return case


SCAN_VVP = "build/cosim/scan_cosim.vvp"


def scan_case(name, ea, eb, dfa, dfb, about, dead=-1, deadv=0.0, root=None, miss=None):
    """benches/scan.sp on tests/cases/scan_ideal.sp. tsplit (13.5 us) lies between dwell 5's
    channel change (~12.35 us) and dwell 6's rdy (~14.37 us): dwells 1-5 and changes 1-5 are
    early, dwells 6-10 and changes 6-9 late. Each change leaves one dead clock (20 ns) between
    the SW edges, so its gap is 20 ns + dr - df."""
    dr = 1e-9
    case = dict(name=name, deck="scan", stubs=["scan_ideal.sp"], about=about, needs=[SCAN_VVP],
                params=dict(dr=dr, dfa=dfa, dfb=dfb, ea=ea, eb=eb, dead=dead, deadv=deadv,
                            tsplit=13.5e-6))
    if root:
        case["root"] = root
    if miss:
        case["miss"] = miss
    if dead >= 0:
        case["fail"] = (["err_mv", "bbm_ns"],
                        "Error: scan: at a rising edge of rdy the expected channel was not the one closed")
    elif root:
        case["fail"] = (["err_mv", "bbm_ns"], r"scan_cosim\.vvp: Unable to open input file")
    else:
        case["expect"] = {"err_mv": (1e3 * max(abs(ea), abs(eb)), 0.002, "abs"),
                          "bbm_ns": (1e9 * (20e-9 + dr - max(dfa, dfb)), 0.05, "abs")}
    return case


def noise_case(name, about, k0, k1, vref=0.9, bias="noise_bias.sp", fail=None):
    p = dict(vref=vref, r1=10e3, c1=1e-12, rn=10e3, k0=k0, k1=k1)
    case = dict(name=name, deck="noise", stubs=[bias, "noise_rc.sp"], about=about, params=p)
    if fail:
        case["fail"] = (["out_uv", "src_uv", "bw_mhz"], fail)
    else:
        case["expect"] = {k: (v, 0.01, "rel") for k, v in noise_answer(10e3, 1e-12, 10e3, k0, k1).items()}
    return case


def psrr_case(name, about, a, fhp, vref=0.9, vos=0.0, fail=None):
    p = dict(cm="vdd/2", vref=vref, a=a, fhp=fhp, vos=vos)
    case = dict(name=name, deck="psrr", stubs=["bias_ideal.sp", "psrr_hp.sp"], about=about, params=p)
    if fail:
        case["fail"] = (["psrr_1khz_db", "psrr_1mhz_db"], fail)
    else:
        case["expect"] = {k: (v, 0.05, "abs") for k, v in psrr_answer(a, fhp).items()}
    return case


CASES = [
    settle_case("settle_last_worst", (40e-9, 100e-9, 150e-9), "taus 40/100/150 ns: step 3 worst"),
    settle_case("settle_first_worst", (150e-9, 100e-9, 40e-9), "taus 150/100/40 ns: step 1 worst"),
    settle_case("settle_middle_worst", (40e-9, 150e-9, 100e-9), "taus 40/150/100 ns: step 2 worst"),
    settle_case("settle_near_down20_worst", (40e-9, 100e-9, 150e-9),
                "near the hand-over, taus 160/60/70/80 ns: the step down to 20 mV under it worst; "
                "hand-over A 2.33 V above B 2.31 V", near=(160e-9, 60e-9, 70e-9, 80e-9)),
    settle_case("settle_near_up20_worst", (40e-9, 100e-9, 150e-9),
                "near the hand-over, taus 60/70/170/80 ns: the step up to 20 mV over it worst; "
                "hand-over B 2.29 V above A 2.24 V", near=(60e-9, 70e-9, 170e-9, 80e-9),
                hoa=2.24, hob=2.29),
    settle_case("settle_near_up50_worst", (40e-9, 100e-9, 150e-9),
                "near the hand-over, taus 90/100/60/120 ns: the step up to 50 mV over it worst",
                near=(90e-9, 100e-9, 60e-9, 120e-9)),
    settle_fail("settle_no_handover", "branch B never changes to the n side (hob above VDD-0.8 V): "
                "no figure", "Error: settle: a cell did not hand over", hob=2.6),
    settle_fail("settle_channel_off", "BUS held at 0 V in the first pass: no figure",
                "Error: settle: channel 0 was not on in the first pass", busoff=1),
    settle_fail("settle_noref", "reference never starts (VBN 0 V): no figure",
                "the reference did not start; no figure", vref=0.0),
    settle_fail("settle_stuck", "OUT never moves (tau 1 s): the crossing measures fail, no figure",
                r"meas tran tl1 .* failed", tau=1,
                guard=["t_ns", "t1_ns", "t2_ns", "t3_ns", "handover_ns", "near_ns"]),
    idd_case("idd_rising", (100e-6, 150e-6, 200e-6), (30e-6, 20e-6, 10e-6),
             "VDD 100/150/200 uA, VCORE 30/20/10 uA"),
    idd_case("idd_falling", (230e-6, 150e-6, 100e-6), (10e-6, 20e-6, 35e-6),
             "VDD 230/150/100 uA, VCORE 10/20/35 uA"),
    idd_case("idd_middle", (100e-6, 240e-6, 120e-6), (10e-6, 25e-6, 20e-6),
             "VDD 100/240/120 uA, VCORE 10/25/20 uA"),
    dict(name="startup_100us", deck="startup", stubs=["startup_late.sp"],
         about="ramp 100 us, reference starts 2 us after it, tau 1 us",
         params=dict(ramp_us=100, vref=0.9, t_on=102e-6, tau=1e-6),
         expect={"t_us": (2.0 + lag_last_crossing(1e-6, VDD / 2) * 1e6, 0.005, "rel"),
                 "vbn_v": (0.9, 0.001, "abs")}),
    dict(name="startup_early", deck="startup", stubs=["startup_late.sp"],
         about="ramp 1 us, OUT settled 0.51 us into it: 0",
         params=dict(ramp_us=1, vref=0.9, t_on=0.1e-6, tau=50e-9),
         expect={"t_us": (0.0, 1e-9, "abs")}),
    dict(name="startup_noref", deck="startup", stubs=["startup_late.sp"],
         about="reference never starts: the 25 us window after the ramp, a lower bound that fails the row",
         params=dict(ramp_us=1, vref=0.0, t_on=2e-6, tau=0.5e-6),
         expect={"t_us": (25.0, 1e-6, "abs"), "vbn_v": (0.0, 0.001, "abs")}),
    dict(name="offset_negative", deck="offset", stubs=["offset_shift.sp"],
         about="cm VDD-0.2, vos -2.5 mV, 20 nA into 10 kOhm",
         params=dict(cm="vdd-0.2", vref=0.9, vos=-2.5e-3, iin=20e-9),
         expect={"vos_mv": (-2.5 - 0.2, 0.01, "abs")}),
    dict(name="offset_noref", deck="offset", stubs=["offset_shift.sp"],
         about="reference never starts: no figure",
         params=dict(cm="vdd/2", vref=0.0, vos=-2.5e-3, iin=20e-9),
         fail=(["vos_mv"], "the reference did not start; no figure")),
    handover_case("handover_a_first", 2.35, 2.42, "branch A hands over at 2.35 V, B at 2.42 V"),
    handover_case("handover_b_first", 2.45, 2.38, "branch B hands over at 2.38 V, A at 2.45 V"),
    handover_case("handover_a_from_start", 1.5, 2.42, "branch A passes the n side from the sweep's "
                  "start: both taken at branch B's 2.42 V"),
    handover_case("handover_b_never", 2.35, 2.9, "branch B still on the p side at VDD-0.6 V: no figure",
                  fail="a cell ends on the p side at VDD-0.6 V; no figure"),
    handover_case("handover_near_end", 2.35, 2.65, "branch B at 2.65 V, within 0.1 V of the sweep's "
                  "top (VDD-0.6 V): no figure", fail="lies outside the sweep's inner part; no figure"),
    handover_case("handover_noref", 2.35, 2.42, "reference never starts: no figure", vref=0.0,
                  fail="the reference did not start; no figure"),
    gm_case("gm_bump", 100e-6, 0.05, 0.4e-3, "gm 100 uS x (1 + 0.05 cos): max at 1.0 V, min at 2.0 V"),
    gm_case("gm_dip", 100e-6, -0.08, -0.3e-3, "gm 100 uS x (1 - 0.08 cos): min at 1.0 V, max at 2.0 V; "
            "hand-over B below A", hoa=2.21, hob=2.26),
    gm_case("gm_narrow_dip", 100e-6, 0.02, 0.4e-3, "a 10 mV wide 12 % dip at 2.372 V, between the coarse "
            "points, found by the fine sweep around the hand-over (A 2.36 V, B 2.38 V)",
            hoa=2.36, hob=2.38, gd=0.12, hd=2.372),
    dict(name="gm_noref", deck="gm", stubs=["bias_ideal.sp", "gm_stages.sp"],
         about="reference never starts: no figure",
         params=dict(vref=0.0, g0=100e-6, ga=0.05, vos=0.4e-3, hoa=2.33, hob=2.31, gd=0.0, hd=2.0),
         fail=(["ripple_pct", "mean_us", "ho_v"], "the reference did not start in the coarse pass; no figure")),
    gm_case("gm_no_handover", 100e-6, 0.05, 0.4e-3, "branch B never changes to the n side: no figure",
            hob=3.5),
    dict(name="pm_two_pole", deck="pm", stubs=["bias_ideal.sp", "pm_twopole.sp"],
         about="A0 1000, poles 10 kHz and 20 MHz",
         params=dict(cm="vdd/2", vref=0.9, ibias=150e-6, a0=1000, f1=10e3, f2=20e6),
         expect={"pm_deg": (pm_answer(1000, 10e3, 20e6)["pm_deg"], 0.3, "abs"),
                 "ugf_mhz": (pm_answer(1000, 10e3, 20e6)["ugf_mhz"], 0.01, "rel"),
                 "a0_db": (pm_answer(1000, 10e3, 20e6)["a0_db"], 0.02, "abs")}),
    dict(name="pm_positive", deck="pm", stubs=["bias_ideal.sp", "pm_twopole.sp"],
         about="same loop with A0 -1000 (positive feedback): no figure",
         params=dict(cm="vdd/2", vref=0.9, ibias=150e-6, a0=-1000, f1=10e3, f2=20e6),
         fail=(["pm_deg", "ugf_mhz", "a0_db"], "the loop is not negative feedback at DC; no figure")),
    leak_case("leak_off_worst", 3e-9, 1e-9, "off 3 nA/V x pin (9.9 nA at VDD), on 1 nA/V x (pin - VDD)"),
    leak_case("leak_on_worst", 1e-9, 2e-9, "off 1 nA/V x pin, on 2 nA/V x (pin - VDD) (-6.6 nA at 0 V)"),
    leak_case("leak_never_on", 1e-9, 2e-9, "ON0 held low: no figure", stuck=1),
    leak_case("leak_never_off", 1e-9, 2e-9, "ON0 held high: no figure", stuck=2),
    vcore_case("vcore_absent_worst", (1.0, -4.0, 2.0, 0.5), (0.3, 0.2, 0.1, 1.5), (0, 0.1, 0.2, 0.6),
               "absent: pin 1 draws -4 nA; present: pin 3 1.5 nA; ON3 peaks 0.6 V"),
    vcore_case("vcore_present_worst", (0.5, 1.0, 0.2, 0.1), (-3.0, 0.1, 2.5, 0.2), (0.7, 0.1, 0, 0),
               "absent: pin 1 1 nA; present: pin 0 draws -3 nA; ON0 peaks 0.7 V"),
    vcore_case("vcore_no_gates", (0.5, 1.0, 0.2, 0.1), (-3.0, 0.1, 2.5, 0.2), (0.7, 0.1, 0, 0),
               "the gates x1.onK missing: no figure", stub="vcore_nogates.sp"),
    hbm_case("hbm_pos_short_late", "hbm_pos", "unpowered: rail up 5.0 V at 300 ns, NODE0 - VDD 0.8 V "
             "at 150 ns and 0.5 V at 300 ns; short devices 5.2 V (300 ns) and 4.1 V; the 0.6 um "
             "switch sees 5.5 V and is left out of vds_v; the n pair on (gate 1.5 V past its "
             "channel), so its 7.0 V to the body is not judged",
             0.8, 0.5, 5.0, 300e-9, 5.2, 4.1, 7.0, 1.5),
    hbm_case("hbm_pos_short_early", "hbm_pos", "unpowered: rail up 4.5 V at 150 ns; short devices "
             "4.1 V (300 ns) and 5.3 V (150 ns); the n pair off (gate 0.8 V past its channel), "
             "so its gate-to-body 7.0 V is the worst oxide",
             0.45, 0.7, 4.5, 150e-9, 4.1, 5.3, 7.0, 0.8),
    hbm_case("hbm_pos_rated", "hbm_pos", "every device at 0.6 um or longer: vds_v 0",
             0.8, 0.5, 5.0, 300e-9, 5.2, 4.1, 7.0, 1.5, ll=0.6e-6),
    hbm_case("hbm_pos_no_node", "hbm_pos", "x1.node0 missing: no figure",
             0.8, 0.5, 5.0, 300e-9, 5.2, 4.1, 7.0, 1.5, stub="hbm_nonode.sp"),
    hbm_case("hbm_pos_unsaved_net", "hbm_pos", "a device on a net that the bench does not save: "
             "no stress figure", 0.8, 0.5, 5.0, 300e-9, 5.2, 4.1, 7.0, 1.5, hid=1),
    hbm_case("hbm_pos_step_limit", "hbm_pos", "a 20 GHz source needs over 10000 steps: the run "
             "stops short of 2 us, no figure", 0.8, 0.5, 5.0, 300e-9, 5.2, 4.1, 7.0, 1.5, fast=1),
    hbm_case("hbm_neg_early", "hbm_neg", "unpowered: NODE0 dips to -0.75 V at 150 ns and -0.4 V "
             "at 300 ns; rail up 0.2 V at 150 ns, down 0.3 V at 400 ns; short devices 2.5 V and "
             "3.1 V (150 ns)", -0.75, -0.4, 0.2, 150e-9, 2.5, 3.1, 1.6, 0.6),
    hbm_case("hbm_neg_late", "hbm_neg", "unpowered: NODE0 dips to -0.3 V at 150 ns and -0.65 V "
             "at 300 ns; short devices 3.4 V (300 ns) and 1.2 V; n pair on at 1.2 V, gate 4.0 V",
             -0.3, -0.65, 0.5, 300e-9, 3.4, 1.2, 4.0, 1.2),
    hbm_case("hbm_neg_no_node", "hbm_neg", "x1.node0 missing: no figure",
             -0.75, -0.4, 0.2, 150e-9, 2.5, 3.1, 1.6, 0.6, stub="hbm_nonode.sp"),
    hbm_case("hbm_src_pos_early", "hbm_src_pos", "powered: NODE0 - VDD peaks 0.8 V at 150 ns and "
             "0.5 V at 300 ns, where VDD rises 1.5 V", 0.8, 0.5, 1.5, 300e-9, 4.4, 3.9, 6.0, 0.5),
    hbm_case("hbm_src_pos_late", "hbm_src_pos", "powered: NODE0 - VDD peaks 0.45 V at 150 ns, where "
             "VDD rises 2.0 V, and 0.7 V at 300 ns", 0.45, 0.7, 2.0, 150e-9, 3.0, 4.6, 5.0, 1.3),
    hbm_case("hbm_src_pos_no_node", "hbm_src_pos", "x1.node0 missing: no figure",
             0.8, 0.5, 1.5, 300e-9, 4.4, 3.9, 6.0, 0.5, stub="hbm_nonode.sp"),
    hbm_case("hbm_src_neg_early", "hbm_src_neg", "powered: NODE0 dips to -0.75 V at 150 ns, where "
             "VDD rises 1.5 V, and to -0.4 V at 300 ns", -0.75, -0.4, 1.5, 150e-9, 4.4, 3.9, 6.0, 0.5),
    hbm_case("hbm_src_neg_late", "hbm_src_neg", "powered: NODE0 dips to -0.3 V at 150 ns and to "
             "-0.65 V at 300 ns, where VDD rises 2.0 V", -0.3, -0.65, 2.0, 300e-9, 3.0, 4.6, 5.0, 1.3),
    hbm_case("hbm_src_neg_no_node", "hbm_src_neg", "x1.node0 missing: no figure",
             -0.75, -0.4, 1.5, 150e-9, 4.4, 3.9, 6.0, 0.5, stub="hbm_nonode.sp"),
    xtalk_case("xtalk_in_phase", 1e-4, 0.0, "OUT takes 1e-4 of pin 1 in phase: -80.4 dB, 95.4 uVpp behind the pin's 10 kOhm and 5 pF"),
    xtalk_case("xtalk_lagging", 2e-5, 6e-5, "2e-5 in phase and 6e-5 through a 1 MHz pole "
               "(3e-5 (1 - j)), 1 mV drift over the window, 30 uV at 3 MHz: -85.09 dB behind the pin's pole",
               drift=50.0, a3=30e-6),
    xtalk_case("xtalk_ch0_off", 1e-4, 0.0, "ON0 held low: no figure", gates=1),
    xtalk_case("xtalk_ch1_on", 1e-4, 0.0, "ON1 held high: no figure", gates=2),
    scan_case("scan_early_worst", 0.7e-3, -0.3e-3, 8e-9, 3e-9,
              "error +0.7 mV in dwells 1-5, -0.3 mV in 6-10; gaps 13 ns early, 18 ns late"),
    scan_case("scan_late_worst", 0.2e-3, -0.6e-3, 2e-9, 6e-9,
              "error +0.2 mV in dwells 1-5, -0.6 mV in 6-10; gaps 19 ns early, 15 ns late "
              "(errors of both signs: a value list that reads '+a -b' as a difference fails it)"),
    scan_case("scan_late_worst_same_sign", 0.2e-3, 0.6e-3, 2e-9, 6e-9,
              "error +0.2 mV in dwells 1-5, +0.6 mV in 6-10; gaps 19 ns early, 15 ns late"),
    scan_case("scan_dead_channel", 0.2e-3, -0.6e-3, 2e-9, 6e-9,
              "channel 2 never closes, its gate at 0 V: no figure", dead=2),
    scan_case("scan_dead_channel_below_0", 0.2e-3, 0.6e-3, 2e-9, 6e-9,
              "channel 2 never closes, its gate at -1 nV (leakage): no figure, and the deck's "
              "channel check says so", dead=2, deadv=-1e-9),
    scan_case("scan_no_logic", 0.2e-3, -0.6e-3, 2e-9, 6e-9,
              "the logic's model missing (a root without build/): no figure", root="empty"),
    bbm_case("bbm_first_worst", "ON falls 6 ns (0 -> 1) and 2 ns (1 -> 0) after IN: gap 15 ns in "
             "the first change; both shunt margins least in the second, the opening one less",
             dfa=6e-9, dfb=2e-9, dnbf=8e-9, dsfa=0.3e-9, dsfb=1.0e-9, dsra=7e-9, dsrb=6.5e-9),
    bbm_case("bbm_second_worst", "ON falls 2 ns and 5 ns after IN: gap 16 ns in the second change; "
             "both shunt margins least in the first, the closing one less",
             dfa=2e-9, dfb=5e-9, dnbf=9e-9, dsfa=1.5e-9, dsfb=0.2e-9, dsra=5.5e-9, dsrb=7e-9),
    bbm_case("bbm_never_closes", "ON held low from 10 ns after the first change: no figure",
             stuck=1, dfa=2e-9, dfb=2e-9, dsfa=0.3e-9, dsfb=0.3e-9, dsra=1e-9, dsrb=1e-9),
    bbm_case("bbm_never_opens", "ON held high from 10 ns after the first change: no figure",
             stuck=2, dfa=2e-9, dfb=2e-9, dsfa=0.3e-9, dsfb=0.3e-9, dsra=1e-9, dsrb=1e-9),
    noise_case("noise_top_worst", "injected gain 3e-5 S/V x cm: VDD-0.2 V worst", 0.0, 3e-5),
    noise_case("noise_bottom_worst", "injected gain 1e-4 - 3e-5 S/V x cm: 0.2 V worst", 1e-4, -3e-5),
    noise_case("noise_noref", "reference never starts: no figure", 0.0, 3e-5, vref=0.0,
               fail="the reference did not start; no figure"),
    noise_case("noise_no_rppd", "reference resistor not the kit's rppd: no figure", 0.0, 3e-5,
               bias="noise_bias_norppd.sp",
               fail="the rppd's noise is missing from the noise summary; no figure"),
    psrr_case("psrr_small", "a 1e-3, high-pass 100 kHz: 100.0 dB at 1 kHz, 60.04 dB at 1 MHz", 1e-3, 100e3),
    psrr_case("psrr_large", "a 2e-2, high-pass 10 kHz: 54.02 dB at 1 kHz, 33.98 dB at 1 MHz", 2e-2, 10e3),
    psrr_case("psrr_noref", "reference never starts: no figure", 1e-3, 100e3, vref=0.0,
              fail="the reference did not start; no figure"),
    psrr_case("psrr_not_following", "OUT 0.1 V off the source: no figure", 1e-3, 100e3, vos=0.1,
              fail="OUT does not follow the source; no figure"),
]

# ---- deck assembly and run ---------------------------------------------------------------

ROW_PARAMS = ("cm", "ramp_us")   # the rows' parameters, written after vdd and vcore as signoff does
DESIGN_INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/design/\S+\s*$", re.I)


def header(case):
    """The header that signoff writes at the tt corner (see build/signoff/*/spec/*/tt*/run.sp),
    then the stubs' parameters."""
    lines = [f"* test {case['name']}: benches/{case['deck']}.sp on stubs "
             f"{', '.join(case['stubs'])} (written by tests/run_tests.py)",
             f".lib {MODELS}/cornerMOSlv.lib mos_tt",
             f".lib {MODELS}/cornerMOShv.lib mos_tt",
             f".lib {MODELS}/cornerRES.lib res_typ",
             f".lib {MODELS}/cornerCAP.lib cap_typ",
             f".lib {MODELS}/cornerHBT.lib hbt_typ",
             f".lib {MODELS}/cornerDIO.lib dio_tt",
             f".include {MODELS}/sg13g2_bondpad.lib",
             ".option seed=1",
             ".temp 27",
             f".param vdd={VDD}",
             f".param vcore={VCORE}"]
    p = case["params"]
    lines += [f".param {k}={p[k]}" for k in ROW_PARAMS if k in p]
    lines += [f'.include "{MODELS}/sg13g2_esd.lib"']
    if not case.get("no_io"):                 # a case whose stubs stand in for the IO cells
        lines += [f'.include "{PDK_ROOT}/{PDK}/libs.ref/sg13g2_io/spice/sg13g2_io.spi"']
    lines += ["* the test stubs' own parameters"]
    lines += [f".param {k}={v}" for k, v in p.items() if k not in ROW_PARAMS]
    return lines


BENCH_INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(benches/\S+)\s*$", re.I)


def expand(lines):
    """Inlines the deck's own `.include $ROOT/benches/...` files, as signoff does."""
    out = []
    for line in lines:
        m = BENCH_INCLUDE.match(line)
        if m:
            text = open(os.path.join(ROOT, m.group(1))).read().splitlines()
            out += [f"* (test) inlined: {line.strip()}"] + expand(text)
        else:
            out.append(line)
    return out


def assemble(case, root=ROOT):
    deck = open(os.path.join(ROOT, "benches", case["deck"] + ".sp")).read().splitlines()
    deck = deck[:1] + expand(deck[1:])
    stub = []
    for s in case["stubs"]:
        stub += [f"* ---- stub tests/cases/{s}"] + open(os.path.join(CASES_DIR, s)).read().splitlines()
    body, placed, in_control = [], False, False
    for line in deck[1:]:                     # line 1 is the title, which the header replaces
        if line.strip().lower().startswith(".control"):
            in_control = True
        if DESIGN_INCLUDE.match(line):
            if in_control:
                raise ValueError("a design .include inside .control")
            body += [f"* (test) replaced: {line.strip()}"] + ([] if placed else stub)
            placed = True
        else:
            body.append(line)
    if not placed:                            # the deck names its cells: they come with the header
        body = stub + body
    # $ROOT: the project's root, as signoff gives it (d_cosim's model); a case may name another.
    return "\n".join(header(case) + body).replace("$ROOT", root) + "\n"


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ERROR = re.compile(r"^\s*error\b", re.I)


def run(case, keep):
    work = tempfile.mkdtemp(prefix=f"zebin_test_{case['name']}_")
    try:
        # root = "empty": a project root without build/ (a missing co-simulation model)
        # Reach the root through a link in the work folder, as signoff does: ngspice lowercases
        # a .model line, so a root with capitals (a clone under mktemp) would not be found.
        root = os.path.join(work, "empty_root")
        if case.get("root") != "empty":
            root = os.path.join(work, "root")
            os.symlink(ROOT, root)
        with open(os.path.join(work, "run.sp"), "w") as f:
            f.write(assemble(case, root))
        shutil.copy(f"{PDK_ROOT}/{PDK}/libs.tech/ngspice/.spiceinit", work)
        with open(os.path.join(work, ".spiceinit"), "a") as f:   # as signoff's start-up file
            f.write("set num_threads=1\nset norefvalue\n")
        env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK)
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, timeout=TIMEOUT_S,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log, rc = p.stdout, p.returncode
        # run the bench's post in the run's folder, as signoff does after a clean run
        if case.get("post") and rc == 0 and not any(ERROR.match(l) for l in log.splitlines()):
            q = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", case["post"]], cwd=ROOT,
                               env=dict(env, SIGNOFF_DIR=work), timeout=TIMEOUT_S,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            log += f"* (test) post: {case['post']} (exit {q.returncode})\n" + q.stdout
            rc = rc or q.returncode
        with open(os.path.join(work, "run.log"), "w") as f:
            f.write(log)
        return rc, log, work
    finally:
        if not keep:
            shutil.rmtree(work, ignore_errors=True)


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def judge(case, rc, log):
    figs = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = m.group(2)
    errors = [l.strip() for l in log.splitlines() if ERROR.match(l)]
    bench = case["deck"]
    if "fail" in case:
        names, text = case["fail"]
        printed = [f"{bench}.{n} = {figs[n]}" for n in names if number(figs.get(n)) is not None]
        failed = rc != 0 or errors
        said = re.search(text, log) is not None
        ok = not printed and failed and said
        got = ("printed " + ", ".join(printed)) if printed else "no figure"
        got += f", exit {rc}" + (f", {errors[0]!r}" if errors else "")
        got += ", message found" if said else ", message missing"
        return ok, f"{got} (expect no figure, a failed run, message /{text}/)"
    parts, ok = [], rc == 0 and not errors
    if rc != 0:
        parts.append(f"exit {rc}")
    if errors:
        parts.append(f"ngspice error {errors[0]!r}")
    for name, (want, tol, kind) in case["expect"].items():
        lim = tol * abs(want) if kind == "rel" else tol
        got = number(figs.get(name))
        good = got is not None and abs(got - want) <= lim
        shown = f"{got:.6g}" if got is not None else repr(figs.get(name, "missing"))
        parts.append(f"{bench}.{name} = {shown} (expect {want:.6g} +- {lim:.3g})")
        ok = ok and good
    return ok, "; ".join(parts)


def main(argv):
    keep = "--keep" in argv
    only = argv[argv.index("-k") + 1] if "-k" in argv else ""
    t0, failed, listed = time.time(), [], []
    for case in CASES:
        if only not in case["name"]:
            continue
        t1 = time.time()
        missing = [n for n in case.get("needs", []) if not os.path.exists(os.path.join(ROOT, n))]
        if missing:                           # a missing built input fails the case, never skips it
            ok, text = False, f"could not run: {', '.join(missing)} missing (make rtl builds it)"
        else:
            try:
                rc, log, work = run(case, keep)
                ok, text = judge(case, rc, log)
                if keep:
                    text += f" [{work}]"
            except Exception as e:            # a case that cannot run fails
                ok, text = False, f"could not run: {e}"
        # A listed miss is a case that shows a fault of its deck: it must keep failing, and is
        # printed as MISS with the fault; once it passes, the listing must go (it fails here).
        if "miss" in case:
            word = "MISS" if not ok else "FAIL"
            text += (f" [listed miss: {case['miss']}]" if not ok else
                     " [listed as a miss but passes: remove the listing]")
            (listed if not ok else failed).append(case["name"])
        else:
            word = "PASS" if ok else "FAIL"
            if not ok:
                failed.append(case["name"])
        print(f"{word} {case['name']:<22} {text}  ({time.time() - t1:.1f} s)", flush=True)
    print(f"{len(failed)} failed{': ' + ', '.join(failed) if failed else ''}; "
          f"{len(listed)} listed misses{': ' + ', '.join(listed) if listed else ''}; "
          f"{time.time() - t0:.1f} s in all")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

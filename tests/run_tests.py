#!/usr/bin/env python3
"""Known-answer tests for the measurements written in ZEBIN's bench decks.

Each case takes the real deck benches/BENCH.sp unchanged, puts the kit header in front (the shape
that signoff writes at the tt corner), replaces the deck's `.include $ROOT/design/...` lines with
stub netlists from tests/cases/ (ideal elements whose answer is known in closed form), runs ngspice
in batch in a temporary folder, reads the "name = value" lines and compares them with the known
answer. A must-fail case passes only if the guarded figures are absent, the run failed (non-zero
exit or an ngspice error line) and the deck's message is in the log. A case that cannot run fails.
The deck's lines are not altered, the .control section least of all. signoff is not involved.

Usage: python3 tests/run_tests.py [-k SUBSTRING] [--keep]   (from the project's root)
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


def settle_answer(taus):
    t = [lag_last_crossing(tau, 0.5) * 1e9 for tau in taus]
    return {"t_ns": max(t), "t1_ns": t[0], "t2_ns": t[1], "t3_ns": t[2]}


def gm_grid(vdd=VDD):
    """The bench's common-mode grid: 0.1 V to VDD - 0.1 V in 50 mV steps."""
    lo, hi = 0.1, vdd - 0.1
    n = math.floor((hi - lo) / 0.05 + 1.5)
    return [min(lo + k * 0.05, hi) for k in range(n)]


def gm_answer(g0, ga, vos):
    g = [g0 * (1 + ga * math.cos(math.pi * (c - 1.0))) for c in gm_grid()]
    # Servo loop gain: 1 kOhm x gm x rx (1 GOhm) x gout (1 mS); |INP - INM| = vos L/(1 + L).
    vid = [abs(vos) * (1e3 * x * 1e9 * 1e-3) / (1 + 1e3 * x * 1e9 * 1e-3) * 1e3 for x in g]
    mean = sum(g) / len(g)
    return {"ripple_pct": (max(g) - min(g)) / mean * 100, "mean_us": mean * 1e6,
            "min_us": min(g) * 1e6, "max_us": max(g) * 1e6, "vid_max_mv": max(vid)}


def pm_answer(a0, f1, f2):
    mag = lambda f: abs(a0) / math.sqrt((1 + (f / f1) ** 2) * (1 + (f / f2) ** 2))
    lo, hi = 1.0, 1e9
    for _ in range(200):                      # |A(fu)| = 1, by bisection in log frequency
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    fu = math.sqrt(lo * hi)
    pm = 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2))
    return {"pm_deg": pm, "ugf_mhz": fu / 1e6, "a0_db": 20 * math.log10(mag(1.0))}


# ---- cases ------------------------------------------------------------------------------
# params: header .param lines (the deck's row parameters, then the stubs' own).
# expect: figure -> (known answer, tolerance, "abs" or "rel").
# fail: (figures that must not be printed with a value, a regular expression the log must match).

def settle_case(name, taus, about):
    return dict(name=name, deck="settle", stubs=["settle_lag.sp"], about=about,
                params=dict(vref=0.9, tau1=taus[0], tau2=taus[1], tau3=taus[2],
                            tw1=10.5e-6, tw2=16.5e-6),
                expect={k: (v, 0.005, "rel") for k, v in settle_answer(taus).items()})


def idd_case(name, i, c, about):
    exp = {"i_ua": (max(i) * 1e6, 0.002, "rel"), "icore_ua": (max(c) * 1e6, 0.002, "rel")}
    exp.update({f"i{k + 1}_ua": (x * 1e6, 0.002, "rel") for k, x in enumerate(i)})
    return dict(name=name, deck="idd", stubs=["idd_levels.sp"], about=about, expect=exp,
                params=dict(vref=0.9, i1=i[0], i2=i[1], i3=i[2], c1=c[0], c2=c[1], c3=c[2]))


def gm_case(name, g0, ga, vos, about):
    ans = gm_answer(g0, ga, vos)
    return dict(name=name, deck="gm", stubs=["bias_ideal.sp", "gm_stages.sp"], about=about,
                params=dict(vref=0.9, g0=g0, ga=ga, vos=vos),
                expect={"ripple_pct": (ans["ripple_pct"], 0.05, "abs"),
                        "mean_us": (ans["mean_us"], 0.002, "rel"),
                        "min_us": (ans["min_us"], 0.002, "rel"),
                        "max_us": (ans["max_us"], 0.002, "rel"),
                        "vid_max_mv": (ans["vid_max_mv"], 0.01, "rel")})


CASES = [
    settle_case("settle_last_worst", (50e-9, 100e-9, 150e-9), "taus 50/100/150 ns: step 3 worst"),
    settle_case("settle_first_worst", (150e-9, 100e-9, 50e-9), "taus 150/100/50 ns: step 1 worst"),
    settle_case("settle_middle_worst", (50e-9, 150e-9, 100e-9), "taus 50/150/100 ns: step 2 worst"),
    dict(name="settle_noref", deck="settle", stubs=["settle_lag.sp"],
         about="reference never starts (VBN 0 V): no figure",
         params=dict(vref=0.0, tau1=50e-9, tau2=100e-9, tau3=150e-9, tw1=10.5e-6, tw2=16.5e-6),
         fail=(["t_ns", "t1_ns", "t2_ns", "t3_ns"], "the reference did not start; no figure")),
    dict(name="settle_stuck", deck="settle", stubs=["settle_lag.sp"],
         about="OUT never moves (tau 1 s): the crossing measures fail, no figure",
         params=dict(vref=0.9, tau1=1, tau2=1, tau3=1, tw1=10.5e-6, tw2=16.5e-6),
         fail=(["t_ns", "t1_ns", "t2_ns", "t3_ns"], r"meas tran tl1 .* failed")),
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
         about="reference never starts: no figure",
         params=dict(ramp_us=1, vref=0.0, t_on=2e-6, tau=0.5e-6),
         fail=(["t_us"], "the reference did not start; no figure")),
    dict(name="offset_negative", deck="offset", stubs=["offset_shift.sp"],
         about="cm VDD-0.2, vos -2.5 mV, 20 nA into 10 kOhm, 2 mV 5 MHz ripple",
         params=dict(cm="vdd-0.2", vref=0.9, vos=-2.5e-3, iin=20e-9, vrip=2e-3, frip=5e6),
         expect={"vos_mv": (-2.5 - 0.2, 0.01, "abs")}),
    gm_case("gm_bump", 100e-6, 0.05, 0.4e-3, "gm 100 uS x (1 + 0.05 cos): max at 1.0 V, min at 2.0 V"),
    gm_case("gm_dip", 100e-6, -0.08, -0.3e-3, "gm 100 uS x (1 - 0.08 cos): min at 1.0 V, max at 2.0 V"),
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
    lines += [f'.include "{MODELS}/sg13g2_esd.lib"',
              f'.include "{PDK_ROOT}/{PDK}/libs.ref/sg13g2_io/spice/sg13g2_io.spi"',
              "* the test stubs' own parameters"]
    lines += [f".param {k}={v}" for k, v in p.items() if k not in ROW_PARAMS]
    return lines


def assemble(case):
    deck = open(os.path.join(ROOT, "benches", case["deck"] + ".sp")).read().splitlines()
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
    return "\n".join(header(case) + body) + "\n"


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ERROR = re.compile(r"^\s*error\b", re.I)


def run(case, keep):
    work = tempfile.mkdtemp(prefix=f"zebin_test_{case['name']}_")
    try:
        with open(os.path.join(work, "run.sp"), "w") as f:
            f.write(assemble(case))
        shutil.copy(f"{PDK_ROOT}/{PDK}/libs.tech/ngspice/.spiceinit", work)
        env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK)
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, timeout=TIMEOUT_S,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log = p.stdout
        with open(os.path.join(work, "run.log"), "w") as f:
            f.write(log)
        return p.returncode, log, work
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
    t0, misses = time.time(), []
    for case in CASES:
        if only not in case["name"]:
            continue
        t1 = time.time()
        try:
            rc, log, work = run(case, keep)
            ok, text = judge(case, rc, log)
            if keep:
                text += f" [{work}]"
        except Exception as e:                # a case that cannot run fails
            ok, text = False, f"could not run: {e}"
        print(f"{'PASS' if ok else 'FAIL'} {case['name']:<20} {text}  ({time.time() - t1:.1f} s)",
              flush=True)
        if not ok:
            misses.append(case["name"])
    print(f"{len(misses)} failed{': ' + ', '.join(misses) if misses else ''}; "
          f"{time.time() - t0:.1f} s in all")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

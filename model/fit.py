"""ZEBIN model fit"""

import math

import numpy as np


class FitError(Exception):
    """A block run's data that can't give a parameter."""


# ---- read the block runs ---------------------------------------------------------------------

def read_table(path, ncols, min_rows=2):
    """Read a whitespace table of ncols numbers a row, after one header line (ngspice wrdata)."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise FitError(f"{path}: {e.strerror}") from e
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != ncols:
            raise FitError(f"{path}:{n}: {len(parts)} columns, expected {ncols}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as e:
            raise FitError(f"{path}:{n}: {e}") from e
    if len(rows) < min_rows:
        raise FitError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise FitError(f"{path}: a value is not finite")
    return a


def read_rows(text, tag, ncols):
    """Collect the lines 'tag v1 v2 ...' of a log, each with ncols numbers."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != ncols + 1:
            raise FitError(f"{tag}: garbled line {line!r}")
        try:
            rows.append([float(p) for p in parts[1:]])
        except ValueError as e:
            raise FitError(f"{tag}: garbled line {line!r}") from e
    if not rows:
        raise FitError(f"{tag}: no rows in the log")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise FitError(f"{tag}: a value is not finite")
    return a


# ---- T-switch on-resistance ------------------------------------------------------------------

def switch_conductance(v, vdd, gn, vtn, gp, vtp):
    """Conductance of the closed T-switch at v: g = gn (vdd - vtn - v)+ + gp (v - vtp)+."""
    v = np.asarray(v, dtype=float)
    return gn * np.clip(vdd - vtn - v, 0, None) + gp * np.clip(v - vtp, 0, None)


def fit_switch(v, r, vdd):
    """Fit gn, vtn, gp, vtp of the switch to its measured on-resistance r(v) (least relative error in r).

    For each pair of thresholds on a 20 mV grid from 0 to 1.5 V the conductances are a linear least-squares fit of 1/r
    weighted by r, which is the relative error in r to first order.
    """
    v = np.asarray(v, dtype=float)
    r = np.asarray(r, dtype=float)
    if len(v) < 5 or len(v) != len(r) or np.any(r <= 0):
        raise FitError("switch: need at least 5 positive resistances")
    g = 1.0 / r
    best = None
    for vtn in np.arange(0.0, 1.5, 0.02):
        an = np.clip(vdd - vtn - v, 0, None)
        for vtp in np.arange(0.0, 1.5, 0.02):
            ap = np.clip(v - vtp, 0, None)
            a = np.column_stack([an, ap]) * r[:, None]
            k, *_ = np.linalg.lstsq(a, g * r, rcond=None)
            if np.any(k <= 0):
                continue
            err = np.max(np.abs(a @ k - 1.0))
            if best is None or err < best[0]:
                best = (err, k[0], vtn, k[1], vtp)
    if best is None:
        raise FitError("switch: no fit with both sides conducting")
    err, gn, vtn, gp, vtp = best
    return {"gn": gn, "vtn": vtn, "gp": gp, "vtp": vtp, "err": err}


# ---- input stage -----------------------------------------------------------------------------

def handover(cm, d):
    """Common mode where a selection cell last changes to the n side as cm rises (d: n minus p side)."""
    cm = np.asarray(cm, dtype=float)
    d = np.asarray(d, dtype=float)
    if len(cm) < 3 or len(cm) != len(d):
        raise FitError("handover: need at least 3 points")
    up = np.where((d[:-1] < 0) & (d[1:] >= 0))[0]
    if len(up) == 0:
        raise FitError("handover: the selection never changes to the n side")
    i = up[-1]
    return float(cm[i] + (0 - d[i]) * (cm[i + 1] - cm[i]) / (d[i + 1] - d[i]))


def handover_width(cm, d, vho, reach=0.1):
    """Logistic width of the hand-over: the span between d's 10 % and 90 % levels of its swing
    within reach of vho, over 4.39 (the span of a logistic between them)."""
    cm = np.asarray(cm, dtype=float)
    d = np.asarray(d, dtype=float)
    lo = d[(cm < vho) & (cm >= vho - reach)]
    hi = d[(cm > vho) & (cm <= vho + reach)]
    if len(lo) == 0 or len(hi) == 0:
        raise FitError("handover width: no points on one side")
    d_lo = float(np.min(lo))
    d_hi = float(np.max(hi))

    def crossing(level, below):
        # walk out from vho to the first sample past the level, and interpolate
        idx = np.where(cm < vho)[0][::-1] if below else np.where(cm > vho)[0]
        prev = None
        for i in idx:
            if (d[i] <= level) if below else (d[i] >= level):
                if prev is None:
                    return float(cm[i])
                return float(np.interp(level, sorted([d[i], d[prev]]),
                                       [cm[i], cm[prev]] if d[i] < d[prev] else [cm[prev], cm[i]]))
            prev = i
        raise FitError("handover width: no 10 % or 90 % point")

    span = crossing(d_hi - 0.9 * (d_hi - d_lo), True)
    span = crossing(d_lo + 0.9 * (d_hi - d_lo), False) - span
    return max(span / 4.39, 0.005)


def side_means(cm, y, vho, margin=0.1):
    """Mean of y below vho - margin (p side) and above vho + margin (n side)."""
    cm = np.asarray(cm, dtype=float)
    y = np.asarray(y, dtype=float)
    p = y[cm < vho - margin]
    n = y[cm > vho + margin]
    if len(p) == 0 or len(n) == 0:
        raise FitError("side means: no point on one side of the hand-over")
    return float(np.mean(p)), float(np.mean(n))


# ---- time and frequency responses ------------------------------------------------------------

def _first_reach(t, v, t0, t1, level, rising):
    s = 1.0 if rising else -1.0
    m = np.where((t >= t0) & (t <= t1) & (s * v >= s * level))[0]
    if len(m) == 0 or m[0] == 0:
        raise FitError(f"no crossing of {level:.4g} V between {t0:.4g} and {t1:.4g} s")
    i = m[0]
    return float(np.interp(s * level, [s * v[i - 1], s * v[i]], [t[i - 1], t[i]]))


def slew_rate(t, v, t_edge, t_end, lo=0.3, hi=0.7):
    """Signed slope of v between lo and hi of its swing from t_edge to t_end (V/s)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    v0 = float(np.interp(t_edge, t, v))
    v1 = float(np.interp(t_end, t, v))
    if abs(v1 - v0) < 1e-3:
        raise FitError(f"slew: no swing after {t_edge:.4g} s")
    rising = v1 > v0
    ta = _first_reach(t, v, t_edge, t_end, v0 + lo * (v1 - v0), rising)
    tb = _first_reach(t, v, t_edge, t_end, v0 + hi * (v1 - v0), rising)
    if tb <= ta:
        raise FitError("slew: crossings out of order")
    return (hi - lo) * (v1 - v0) / (tb - ta)


def settle_time(t, v, t_edge, t_final, band):
    """Time from t_edge to the last exit from band about v(t_final), as ngspice's 'when ... cross=last'."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t_final <= t_edge or t_final > t[-1] or t_edge < t[0]:
        raise FitError("settle: window outside the record")
    fin = float(np.interp(t_final, t, v))
    e = np.abs(v - fin)
    out = np.where((t >= t_edge) & (t <= t_final) & (e >= band))[0]
    if len(out) == 0:
        raise FitError(f"settle: never outside the band after {t_edge:.4g} s")
    i = out[-1]
    if i + 1 >= len(t):
        raise FitError("settle: still outside the band at the end")
    tl = float(np.interp(band, [e[i + 1], e[i]], [t[i + 1], t[i]]))
    return tl - t_edge


def loop_figures(f, tdb, tph):
    """Unity-gain frequency, phase margin, and the two-pole loop gbw/(s (1 + s/p2)) with them."""
    f = np.asarray(f, dtype=float)
    tdb = np.asarray(tdb, dtype=float)
    tph = np.asarray(tph, dtype=float)
    if len(f) < 3 or tdb[0] <= 0:
        raise FitError("loop: no gain above 0 dB at the lowest frequency")
    down = np.where(tdb < 0)[0]
    if len(down) == 0:
        raise FitError("loop: the gain never falls through 0 dB")
    i = down[0]
    lf = np.log10(f)
    lu = float(np.interp(0.0, [tdb[i], tdb[i - 1]], [lf[i], lf[i - 1]]))
    ugf = 10 ** lu
    ph = float(np.interp(lu, [lf[i - 1], lf[i]], [tph[i - 1], tph[i]]))
    pm = 180.0 + ph
    if not 0 < pm < 90:
        raise FitError(f"loop: phase margin {pm:.1f} deg is outside a two-pole loop's range")
    p2 = ugf / math.tan(math.radians(90.0 - pm))
    gbw = ugf * math.sqrt(1.0 + (ugf / p2) ** 2)
    return {"ugf": ugf, "pm": pm, "p2": p2, "gbw": gbw}


def input_tau(phase_rad, f):
    """Delay of a one-pole input path from its phase at f."""
    if not -math.pi / 2 < phase_rad < 0:
        raise FitError(f"input delay: phase {phase_rad} rad is no lag")
    return math.tan(-phase_rad) / (2 * math.pi * f)


# ---- closed loop of the model's linear part --------------------------------------------------

def closed_loop_step(t, gbw, fz, fp, k):
    """Unit step response at t of the unity-gain loop gbw/s (1 + s/wz) / (1 + s/wp)^k (Hz).

    None if the closed loop is unstable.
    """
    wg, wz, wp = 2 * math.pi * gbw, 2 * math.pi * fz, 2 * math.pi * fp
    num = np.array([wg / wz, wg])
    den = np.array([1.0, 0.0])
    for _ in range(k):
        den = np.polymul(den, [1 / wp, 1.0])
    den = np.polyadd(den, num)
    roots = np.roots(den)
    if np.any(roots.real >= 0):
        return None
    res = np.polyval(num, roots) / (roots * np.polyval(np.polyder(den), roots))
    t = np.asarray(t, dtype=float)
    return 1.0 + np.real(np.exp(np.outer(t, roots)) @ res)


def nelder_mead(f, x0, step, iters=300):
    """Minimise f from x0 by the downhill simplex, a fixed number of iterations."""
    n = len(x0)
    pts = [np.array(x0, dtype=float)]
    for i in range(n):
        x = np.array(x0, dtype=float)
        x[i] += step
        pts.append(x)
    vals = [f(x) for x in pts]
    for _ in range(iters):
        order = np.argsort(vals)
        pts = [pts[i] for i in order]
        vals = [vals[i] for i in order]
        c = np.mean(pts[:-1], axis=0)
        xr = c + (c - pts[-1])
        fr = f(xr)
        if fr < vals[0]:
            xe = c + 2 * (c - pts[-1])
            fe = f(xe)
            pts[-1], vals[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < vals[-2]:
            pts[-1], vals[-1] = xr, fr
        else:
            xc = c + 0.5 * (pts[-1] - c)
            fc = f(xc)
            if fc < vals[-1]:
                pts[-1], vals[-1] = xc, fc
            else:
                pts = [pts[0] + 0.5 * (x - pts[0]) for x in pts]
                vals = [f(x) for x in pts]
    i = int(np.argmin(vals))
    return pts[i], vals[i]


def fit_loop_step(t, y, gbw, k, floor, starts=8, seed=1):
    """Fit the zero fz and the k equal poles fp of closed_loop_step to a normalised small-step response
    y(t); return fz, fp (Hz), the largest error and the cost.

    Each point is weighted by 1/(|1 - y| + floor), floor being the settling band over the step, so that
    the tail down to the band counts as much as the first edge. Starts are drawn about gbw with a
    fixed seed.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(t) < 20 or len(t) != len(y) or not np.all(np.isfinite(y)) or abs(y[-1] - 1) > 0.02:
        raise FitError("loop step: the record does not settle to its final value")
    if not (floor > 0 and k >= 1):
        raise FitError(f"loop step: need a positive floor and at least one pole, got {floor}, {k}")
    wt = 1.0 / (np.abs(y - 1.0) + floor)

    def cost(x):
        ym = closed_loop_step(t, gbw, 10.0 ** x[0], 10.0 ** x[1], k)
        if ym is None:
            return 1e12
        return float(np.sum(((ym - y) * wt) ** 2))

    rng = np.random.default_rng(seed)
    best = None
    for _ in range(starts):
        x, v = nelder_mead(cost, math.log10(gbw) + rng.uniform(-0.3, 0.8, 2), 0.2)
        if best is None or v < best[1]:
            best = (x, v)
    if best[1] >= 1e12:
        raise FitError("loop step: no stable fit")
    fz, fp = 10.0 ** best[0]
    ym = closed_loop_step(t, gbw, fz, fp, k)
    return {"fz": fz, "fp": fp, "k": k, "err": float(np.max(np.abs(ym - y))), "cost": best[1]}


def fit_loop_order(steps, floor, kmax=6, starts=8):
    """Fit each side's zero and poles for every pole count from 1 to kmax; keep the count of least cost
    over the sides. steps: {side: (t, y, gbw)}. Returns (k, {side: fit_loop_step's result})."""
    if not steps:
        raise FitError("loop order: no step to fit")
    best = None
    for k in range(1, kmax + 1):
        fits = {s: fit_loop_step(t, y, g, k, floor, starts=starts) for s, (t, y, g) in steps.items()}
        c = sum(f["cost"] for f in fits.values())
        if best is None or c < best[0]:
            best = (c, k, fits)
    return best[1], best[2]


def overshoot(t, v, t_edge, t_final):
    """Largest excursion of v past its final value v(t_final), in the step's direction, after t_edge
    (0 if none); the step's direction from v just before t_edge to v(t_final)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] < t_edge < t_final <= t[-1]:
        raise FitError("overshoot: window outside the record")
    v0 = float(np.interp(t_edge, t, v))
    v1 = float(np.interp(t_final, t, v))
    if abs(v1 - v0) < 1e-3:
        raise FitError(f"overshoot: no step after {t_edge:.4g} s")
    m = (t >= t_edge) & (t <= t_final)
    return max(0.0, float(np.max(np.sign(v1 - v0) * (v[m] - v1))))


def low_gbw(f, tdb, tph):
    """Gain-bandwidth product from |T| f, median over 10 kHz to 100 kHz, well above the first pole."""
    f = np.asarray(f, dtype=float)
    m = (f >= 1e4) & (f <= 1e5)
    if np.sum(m) < 3:
        raise FitError("loop: too few points between 10 kHz and 100 kHz")
    g = 10 ** (np.asarray(tdb, dtype=float)[m] / 20) * f[m]
    if np.max(g) > 1.05 * np.min(g):
        raise FitError("loop: |T| f is not flat between 10 kHz and 100 kHz")
    return float(np.median(g))


def worst_error_pct(t_model, t_ref):
    """Worst |t_model - t_ref| / t_ref x 100 over paired times, and its index."""
    if len(t_model) != len(t_ref) or len(t_ref) == 0:
        raise FitError("error: the two lists of times differ in length")
    errs = []
    for a, b in zip(t_model, t_ref):
        if not (b > 0 and a > 0 and math.isfinite(a) and math.isfinite(b)):
            raise FitError(f"error: settling times {a}, {b} must be positive")
        errs.append(abs(a - b) / b * 100)
    k = int(np.argmax(errs))
    return errs[k], k

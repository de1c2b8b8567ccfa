"""ZEBIN model records"""

# Records too long for CI, on the model with the parameters that a model or thd bench run fitted
# (its params.json), outside signoff:
#   python3 model/records.py linearity RUN_DIR   staircase 0.2 V to VDD-0.2 V in 10 mV steps
#   python3 model/records.py spectrum RUN_DIR    2 Vpp 10 kHz sine at VDD/2, 64 whole cycles
#   python3 model/records.py mismatch THD_DIR    the thd bench's mismatch samples, one row a sample
#                                                (THD_DIR: a signoff --out folder's spec/thd)
# Each record is written in RUN_DIR/linearity or RUN_DIR/spectrum; figures are printed as
# "name = value". Exits 1 on a failure.

import json
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import fit  # noqa: E402
import thd  # noqa: E402

LSB_BITS = 12


def linearity(root, folder, p):
    """Staircase through the pin: offset range and worst deviation from the best straight line."""
    vdd = p["VDD"]
    nstep = int(round((vdd - 0.4) / 0.01))
    bench.run_model(root, folder, dict(p, DT=0.5), "dc_tb",
                    plusparams=[("VLO", 0.2), ("VHI", vdd - 0.2), ("NSTEP", nstep)])
    d = fit.read_table(os.path.join(folder, "model_dc.dat"), 2, min_rows=nstep)
    vin, vout = d[:, 0], d[:, 1]
    a, b = np.polyfit(vin, vout, 1)
    dev = vout - (a * vin + b)
    lsb = vdd / 2 ** LSB_BITS
    return {"gain_err_ppm": (a - 1) * 1e6, "vos_min_uv": float(np.min(vout - vin)) * 1e6,
            "vos_max_uv": float(np.max(vout - vin)) * 1e6, "inl_uv": float(np.max(np.abs(dev))) * 1e6,
            "inl_lsb": float(np.max(np.abs(dev))) / lsb}


def spectrum(root, folder, p, ncyc=64):
    """Long sine record: THD and each harmonic in dBc."""
    bench.run_model(root, folder, dict(p, DT=0.5), "sine_tb", plusparams=[("NCYC", ncyc)])
    s = fit.read_table(os.path.join(folder, "model_sine.dat"), 2, min_rows=ncyc * 100)
    x = s[:, 1]
    spec = np.abs(np.fft.rfft(x - np.mean(x)))
    fig = {"thd_db": thd.thd_db(x, ncyc)}
    for k in range(2, 6):
        fig[f"h{k}_dbc"] = 20 * math.log10(max(spec[k * ncyc], 1e-300) / spec[ncyc])
    return fig


THD_LIMIT_DB = -60.0   # the specification's stretch row


def sample_figures(text):
    """Read "name = value" figure lines of one command log into a dict; raise ValueError if garbled."""
    fig = {}
    for line in text.splitlines():
        if line.startswith("log:") or " = " not in line:
            continue
        name, _, val = line.partition(" = ")
        if not re.fullmatch(r"[a-z0-9_]+", name.strip()):
            raise ValueError(f"unreadable figure line: {line!r}")
        fig[name.strip()] = float(val)
    return fig


def mismatch(thd_dir):
    """One row a mismatch sample of the thd bench: THD and the offsets either side of the hand-over.

    Returns (rows, failed): rows of (run, thd_db, vos_below_uv, vos_above_uv, step_uv), sorted by
    sample number; failed, the runs that printed no THD. Raises ValueError when no sample folder is there.
    """
    runs = sorted((d for d in os.listdir(thd_dir) if re.search(r"_sample_\d+$", d)
                   and os.path.isdir(os.path.join(thd_dir, d))),
                  key=lambda d: int(d.rsplit("_", 1)[1]))
    if not runs:
        raise ValueError(f"{thd_dir}: no mismatch sample of the thd bench")
    rows, failed = [], []
    for run in runs:
        log = os.path.join(thd_dir, run, "command.log")
        fig = {}
        if os.path.isfile(log):
            with open(log) as f:
                fig = sample_figures(f.read())
        if "thd_db" not in fig:
            failed.append(run)
            continue
        below, above = fig["vos_below_uv"], fig["vos_above_uv"]
        rows.append((run, fig["thd_db"], below, above, above - below))
    return rows, failed


def print_mismatch(rows, failed):
    """Print the samples' table and its summary; return the exit status (1 if a sample failed)."""
    print("| Sample | THD (dB) | Offset 0.1 V below the hand-over (uV) | 0.1 V above (uV) | Step (uV) |")
    print("|---|---|---|---|---|")
    for run, t, b, a, st in rows:
        print(f"| {run} | {t:.1f} | {b:.0f} | {a:.0f} | {st:.0f} |")
    for run in failed:
        print(f"| {run} | failed: no THD printed | | | |")
    if rows:
        worst = max(rows, key=lambda r: r[1])
        print(f"thd_worst_db = {worst[1]:.6g}")
        print(f"thd_worst_sample = {worst[0]}")
        print(f"thd_median_db = {float(np.median([r[1] for r in rows])):.6g}")
        print(f"step_sigma_uv = {float(np.std([r[4] for r in rows], ddof=1)) if len(rows) > 1 else float('nan'):.6g}")
        print(f"over_limit = {sum(1 for r in rows if r[1] > THD_LIMIT_DB)}")
    print(f"samples = {len(rows)}")
    print(f"failed = {len(failed)}")
    return 1 if failed or not rows else 0


def main(argv):
    if len(argv) == 3 and argv[1] == "mismatch":
        try:
            rows, failed = mismatch(argv[2])
        except (OSError, ValueError) as e:
            print(f"model/records.py: {e}", file=sys.stderr)
            return 1
        return print_mismatch(rows, failed)
    if len(argv) != 3 or argv[1] not in ("linearity", "spectrum"):
        print("usage: model/records.py linearity|spectrum RUN_DIR | mismatch THD_DIR", file=sys.stderr)
        return 2
    folder = os.path.abspath(argv[2])
    try:
        with open(os.path.join(folder, "params.json")) as f:
            p = json.load(f)
        out = os.path.join(folder, argv[1])
        os.makedirs(out, exist_ok=True)
        fig = (linearity if argv[1] == "linearity" else spectrum)(os.getcwd(), out, p)
    except (OSError, ValueError, KeyError, fit.FitError, thd.ThdError, bench.BenchError) as e:
        print(f"model/records.py: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

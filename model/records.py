"""ZEBIN model records"""

# Records too long for CI, on the model with the parameters that a model or thd bench run fitted
# (its params.json), outside signoff:
#   python3 model/records.py linearity RUN_DIR   staircase 0.2 V to VDD-0.2 V in 10 mV steps
#   python3 model/records.py spectrum RUN_DIR    2 Vpp 10 kHz sine at VDD/2, 64 whole cycles
# Each record is written in RUN_DIR/linearity or RUN_DIR/spectrum; figures are printed as
# "name = value". Exits 1 on a failure.

import json
import math
import os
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


def main(argv):
    if len(argv) != 3 or argv[1] not in ("linearity", "spectrum"):
        print("usage: model/records.py linearity|spectrum RUN_DIR", file=sys.stderr)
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

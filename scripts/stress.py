#!/usr/bin/env python3
"""ZEBIN device stress during an HBM zap

Reads a run folder's stress.net (ngspice's flattened listing, `listing e`) and stress.raw (the
run's saved node voltages, ngspice's binary raw file), takes every sg13_hv_nmos and sg13_hv_pmos
instance of the IP (instances under x1) with its l and its four nets, and prints:

  vds_v    the largest |Vd - Vs| of any device shorter than 0.6 um, against the kit's BVDSS of
           5.3 V minimum at L = 0.45 um (0 where no device is shorter; the log says so)
  vds_all_v  the largest |Vd - Vs| of any device, whatever its length (printed, no row: the kit
           gives no BVDSS figure at the rated length)
  oxide_v  the largest gate-oxide voltage of any device: |Vg - Vs| and |Vg - Vd| always, and
           |Vg - Vb| while the channel is off, against the kit's 3.3 V rating

The channel counts as off while the gate is less than 1.0 V past the lower of its source and drain
(NMOS) or the higher (PMOS). 1.0 V is above the HV devices' zero-bias thresholds at every corner
(0.53 to 0.79 V at L = 0.6 um, ff to ss, 100 nA a square), so a channel near its threshold is judged
gate-to-body too. A channel called on that is only depleted holds less than gate-to-body across
the oxide.

Each worst device goes to the log on a plain line. Usage: stress.py DIR   (signoff's post: DIR is
$SIGNOFF_DIR). Exits non-zero on a missing or garbled file, a device whose l or nets cannot be read,
a net that the run did not save, or no device at all.
"""
import os
import re
import sys

import numpy as np

L_RATED = 0.6e-6        # the kit's rated length for BVDSS and the 3.3 V oxide rating
VT_ON = 1.0             # gate past source or drain that counts as a channel (V)
UNDER = "x1."           # the IP's instance in the HBM benches

DEVICE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\.nsg13_hv_([np])mos\s+(.*)$", re.I)
LENGTH = re.compile(r"(?:^|\s)l\s*=\s*(\S+)", re.I)


class StressError(Exception):
    pass


def read_devices(path, under=UNDER):
    """Return [(instance, 'n' or 'p', l in m, (d, g, s, b))] of every sg13_hv MOS under `under`."""
    if not os.path.isfile(path):
        raise StressError(f"no flattened netlist {path}")
    devices = []
    with open(path, errors="replace") as f:
        for line in f:
            m = DEVICE.match(line)
            if not m:
                continue
            name, kind, rest = m.group(1).lower(), m.group(2).lower(), m.group(3).split()
            if not name.startswith(under):
                continue
            if len(rest) < 6 or "=" in "".join(rest[:5]):
                raise StressError(f"{name}: not four nets and a model: {line.strip()[:120]}")
            model = rest[4].lower()
            if f"sg13g2_hv_{kind}mos" not in model:
                raise StressError(f"{name}: sg13_hv_{kind}mos instance with model {model}")
            lm = LENGTH.search(" ".join(rest[5:]))
            try:
                length = float(lm.group(1))
            except (AttributeError, ValueError):
                raise StressError(f"{name}: no number for l") from None
            if not 0 < length < 1e-3:
                raise StressError(f"{name}: l {length} m is not a device length")
            devices.append((name, kind, length, tuple(n.lower() for n in rest[:4])))
    if not devices:
        raise StressError(f"{path} holds no sg13_hv MOS device under {under}")
    return devices


def read_raw(path):
    """Return {node name: array} of the node voltages in an ngspice binary raw file; 'time' too."""
    if not os.path.isfile(path):
        raise StressError(f"no waveform file {path}")
    with open(path, "rb") as f:
        data = f.read()
    at = data.find(b"Binary:\n")
    if at < 0:
        raise StressError(f"{path}: not an ngspice binary raw file")
    head = data[:at].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for k, line in enumerate(head):
        if line.startswith("Variables:"):
            names = [l.split()[1:] for l in head[k + 1:] if l.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        nvar, npts = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count") from None
    if ("real" not in fields.get("flags", "") or len(names) != nvar or nvar < 2 or npts < 2
            or any(len(n) < 2 for n in names) or names[0][:2] != ["time", "time"]):
        raise StressError(f"{path}: not {nvar} real vectors of {npts} points")
    body = data[at + len(b"Binary:\n"):]
    if len(body) != 8 * nvar * npts:
        raise StressError(f"{path}: {len(body)} bytes where {nvar} x {npts} doubles were announced")
    table = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    # keep the node voltages; a scalar (dims=1) or another quantity is no node
    out = {"time": table[:, 0]}
    for k, (name, kind, *rest) in enumerate(names):
        v = re.fullmatch(r"v\((.*)\)", name.lower())
        if v and kind == "voltage" and not rest:
            out[v.group(1)] = table[:, k]
    if not np.all(np.diff(out["time"]) >= 0):
        raise StressError(f"{path}: time does not rise")
    return out


def stress(devices, waves):
    """Per device: its name, kind and l, its worst |Vds| and worst oxide voltage, which terminals
    that oxide voltage stands between, and the time index of each worst."""
    zero = np.zeros_like(waves["time"])
    missing = sorted({n for *_, nets in devices for n in nets if n != "0" and n not in waves})
    if missing:
        raise StressError(f"nets not saved by the run: {', '.join(missing[:12])}"
                          + (f" and {len(missing) - 12} more" if len(missing) > 12 else ""))
    rows = []
    for name, kind, length, nets in devices:
        vd, vg, vs, vb = (zero if n == "0" else waves[n] for n in nets)
        vds = np.abs(vd - vs)
        # the channel counts as on while the gate is VT_ON past its source or drain
        if kind == "n":
            on = vg - np.minimum(vs, vd) >= VT_ON
        else:
            on = np.maximum(vs, vd) - vg >= VT_ON
        parts = {"gate-to-source": np.abs(vg - vs), "gate-to-drain": np.abs(vg - vd),
                 "gate-to-body": np.where(on, 0.0, np.abs(vg - vb))}
        where, ox, kox = max(((p, float(a.max()), int(a.argmax())) for p, a in parts.items()),
                             key=lambda x: x[1])
        rows.append(dict(name=name, kind=kind, l=length, vds=float(vds.max()), kvds=int(vds.argmax()),
                         oxide=ox, part=where, kox=kox))
    return rows


def describe(row, time, what):
    kind = "sg13_hv_nmos" if row["kind"] == "n" else "sg13_hv_pmos"
    if what == "vds":
        value, k, part = row["vds"], row["kvds"], "drain-to-source"
    else:
        value, k, part = row["oxide"], row["kox"], row["part"]
    return (f"{row['name']} ({kind}, l {row['l'] * 1e6:.3g} um) {part} {value:.4g} V "
            f"at {time[k] * 1e9:.4g} ns")


def main(argv):
    if len(argv) != 2:
        print("usage: stress.py DIR", file=sys.stderr)
        return 2
    folder = argv[1]
    try:
        devices = read_devices(os.path.join(folder, "stress.net"))
        waves = read_raw(os.path.join(folder, "stress.raw"))
        rows = stress(devices, waves)
    except StressError as err:
        print(f"stress: {err}", file=sys.stderr)
        return 1
    time = waves["time"]
    short = [r for r in rows if r["l"] < L_RATED * (1 - 1e-6)]
    print(f"stress: {len(rows)} MOS devices of the IP read, {len(short)} shorter than "
          f"{L_RATED * 1e6:g} um")
    if short:
        worst = max(short, key=lambda r: r["vds"])
        print(f"vds_v = {worst['vds']:.6g}")
        print("worst drain-to-source, shorter than the rated length: " + describe(worst, time, "vds"))
    else:
        print("vds_v = 0")
        print("no device is shorter than the rated length")
    worst = max(rows, key=lambda r: r["vds"])
    print(f"vds_all_v = {worst['vds']:.6g}")
    print("worst drain-to-source, any length: " + describe(worst, time, "vds"))
    ranked = sorted(rows, key=lambda r: -r["oxide"])
    print(f"oxide_v = {ranked[0]['oxide']:.6g}")
    print("worst gate oxide: " + describe(ranked[0], time, "oxide"))
    # name each block's worst
    blocks = {}
    for r in ranked:
        blocks.setdefault(".".join(r["name"].split(".")[:-1]), r)
    for block, r in sorted(blocks.items(), key=lambda kv: -kv[1]["oxide"])[:8]:
        print(f"  gate oxide in {block}: " + describe(r, time, "oxide"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

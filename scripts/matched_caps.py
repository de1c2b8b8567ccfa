# ZEBIN matched nets' extracted capacitance

# Usage: python3 scripts/matched_caps.py NETLIST [CELL]
# Reads the extracted netlist (build/extracted/zebin_core.spice from `signoff extract`) and prints,
# for each matched pair of nets, each net's wiring capacitance to every net but its partner (all AC
# ground for a differential signal) and the two nets' capacitance to each other; then, for every
# two pairs, the cross couplings that must match (A1-B2 against B1-A2, A1-A2 against B1-B2).
# A comparison is matched within 10 % of the larger value or within 0.5 fF. Exits 2 when the
# netlist is missing or garbled or a net is absent; 0 otherwise, with the unmatched count printed.
import re
import sys

PAIRS = [("INP", "INM"), ("IA", "IB"), ("DNP", "DNM"), ("DAP", "DBP"), ("DAN", "DBN"),
         ("GA", "GB"), ("DPP", "DPM"), ("CLA", "CLB")]
REL = 0.10
ABS_FF = 0.5
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class Garbled(Exception):
    pass


def value(text):
    """Read a SPICE capacitance (1.2e-15, 1.2f, 1.2fF) in fF."""
    m = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnum]?)f?", text.lower())
    if not m:
        raise Garbled(f"capacitance {text!r}")
    try:
        v = float(m.group(1))
    except ValueError:
        raise Garbled(f"capacitance {text!r}")
    return v * (1e6 if m.group(2) == "meg" else SCALE[m.group(2)]) / 1e-15


def read(path, cell="zebin_core"):
    """Return ({(net, net): fF} with nets upper-cased, set of nets) of the cell's subcircuit."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise Garbled(f"cannot read {path}: {e}")
    caps, nets, inside, seen = {}, set(), False, False
    for n, raw in enumerate(text.splitlines(), 1):
        tok = raw.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            seen |= inside
            nets |= {t.upper() for t in tok[2:]} if inside else set()
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("c"):
            if len(tok) != 4:
                raise Garbled(f"line {n}: {raw.strip()!r}")
            a, b = tok[1].upper(), tok[2].upper()
            if a == b:
                raise Garbled(f"line {n}: a capacitor from {a} to itself")
            caps[tuple(sorted((a, b)))] = caps.get(tuple(sorted((a, b))), 0.0) + value(tok[3])
            nets |= {a, b}
        elif inside and key.startswith("x"):
            if len(tok) < 3:
                raise Garbled(f"line {n}: {raw.strip()!r}")
            nets |= {t.upper() for t in tok[1:] if "=" not in t}
    if not seen:
        raise Garbled(f"no subcircuit {cell} in {path}")
    if not caps:
        raise Garbled(f"no capacitor in {cell} of {path}")
    return caps, nets


def c(caps, a, b):
    return caps.get(tuple(sorted((a, b))), 0.0)


def to_ground(caps, net, partner):
    return sum(v for (a, b), v in caps.items() if net in (a, b) and partner not in (a, b))


def matched(x, y):
    return abs(x - y) <= max(REL * max(abs(x), abs(y)), ABS_FF)


def report(caps, nets, pairs=PAIRS):
    """Return the printed lines and the count of unmatched comparisons."""
    for a, b in pairs:
        for n in (a, b):
            if n not in nets:
                raise Garbled(f"net {n} is not in the netlist")
    lines, bad = [], 0

    def mark(x, y):
        nonlocal bad
        ok = matched(x, y)
        bad += not ok
        return "matched" if ok else "UNMATCHED"

    lines.append("pair          to ground (fF)        to each other (fF)")
    for a, b in pairs:
        ga, gb = to_ground(caps, a, b), to_ground(caps, b, a)
        lines.append(f"{a + '/' + b:12s}  {ga:8.3f} {gb:8.3f}  {mark(ga, gb):9s}  {c(caps, a, b):8.3f}")
    lines.append("cross coupling              (fF)")
    for i, (a1, b1) in enumerate(pairs):
        for a2, b2 in pairs[i + 1:]:
            for x, y, u, v in ((a1, b2, b1, a2), (a1, a2, b1, b2)):
                cx, cy = c(caps, x, y), c(caps, u, v)
                if cx or cy:
                    lines.append(f"{x}-{y} {cx:.3f} against {u}-{v} {cy:.3f}: {mark(cx, cy)}")
    lines.append(f"unmatched = {bad}")
    return lines, bad


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: matched_caps.py NETLIST [CELL]", file=sys.stderr)
        return 2
    try:
        caps, nets = read(argv[1], *argv[2:])
        lines, _ = report(caps, nets)
    except Garbled as e:
        print(f"matched_caps.py: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

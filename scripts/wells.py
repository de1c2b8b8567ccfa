# ZEBIN n-well junctions of the drawn core

# Usage: $PYTHON_EXE scripts/wells.py GDS NETLIST OUT [NET=VOLTS ...]
# Capacitance-only extraction leaves out each n-well's junction to the substrate. This reads the
# n-wells of the GDS (each shape carries its net as GDS property 1, set by layout/zebin_core.py),
# merges them by net, and writes NETLIST with one capacitor a well, Cwell_<net> from the net to
# VSS: the kit's n-well junction (ddnwpsub in the kit's diodes.lib, xd = 0) at the stated reverse
# bias, by default the lowest that the net sees (largest capacitance). Prints "name = value"
# lines; exits 2 on a missing or garbled input, a well with no net, a net absent from NETLIST, or a
# NETLIST that holds the wells already.
import math
import re
import sys

# the kit's ddnwpsub at xd = 0: bottom (F/um^2), side (F/um), one set of corners (F/um x um)
CJ, MJ, VJ = 70.13e-18, 0.3874, 0.3357
CJSW, MJSW, PHP = 471.3008e-18, 0.2842892, 0.6372219
CJC, MJC, PHC, PC = 389.8354e-18, 0.3029153, 0.51, 14.4
# reverse bias of each well net (V): TP is cm + Vsg, about 1.0 V at cm = 0.1 V; VDD at its 3.0 V
BIAS = {"TP": 1.0, "VDD": 3.0}
NWELL = (31, 0)
NET_PROP = 1


class Garbled(Exception):
    pass


def junction_ff(area_um2, perim_um, v):
    """The kit's n-well junction capacitance (fF) at reverse bias v (V)."""
    if area_um2 <= 0 or perim_um <= 0 or v < 0:
        raise Garbled(f"well of {area_um2} um^2, {perim_um} um at {v} V")
    c = (area_um2 * CJ / (1 + v / VJ) ** MJ + perim_um * CJSW / (1 + v / PHP) ** MJSW
         + PC * CJC / (1 + v / PHC) ** MJC)
    return c / 1e-15


def read_wells(gds):
    """Return {net: [(area um^2, perimeter um) of each merged n-well]} of the GDS's top cell."""
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:
        raise Garbled(f"cannot read {gds}: {e}")
    tops = ly.top_cells()
    if len(tops) != 1:
        raise Garbled(f"{gds} has {len(tops)} top cells")
    li = ly.find_layer(*NWELL)
    if li is None:
        raise Garbled(f"{gds} has no n-well")
    # name each merged well by the net of the drawn shape in it (the PCells' wells carry none)
    every, named = db.Region(), []
    it = tops[0].begin_shapes_rec(li)
    while not it.at_end():
        if it.shape().polygon is None:
            it.next()
            continue
        poly = it.shape().polygon.transformed(it.trans())
        every.insert(poly)
        net = it.shape().property(NET_PROP)
        if net:
            named.append((str(net), db.Region(poly)))
        it.next()
    regions = {}
    for poly in every.merged().each():
        nets = {n for n, r in named if not (r & db.Region(poly)).is_empty()}
        if len(nets) != 1:
            raise Garbled(f"an n-well of {gds} at {poly.bbox()} names {sorted(nets) or 'no net'}")
        regions.setdefault(nets.pop(), []).append(poly)
    if not regions:
        raise Garbled(f"{gds} has no n-well")
    d = ly.dbu
    return {n: [(p.area() * d * d, p.perimeter() * d) for p in ps] for n, ps in regions.items()}


def annotate(netlist_text, wells, bias, cell="zebin_core"):
    """Return the netlist with a capacitor for each well before the cell's .ends, and the values."""
    lines = netlist_text.splitlines()
    start = next((i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise Garbled(f"no subcircuit {cell}")
    end = next((i for i in range(start, len(lines)) if lines[i].split()[:1] == [".ends"]), None)
    if end is None:
        raise Garbled(f"{cell} has no .ends")
    names = {}
    for l in lines[start:end]:
        tok = l.split()
        if tok and not tok[0].startswith("*"):
            for t in tok[1:] if tok[0] != ".subckt" else tok[2:]:
                if "=" not in t:
                    names.setdefault(t.upper(), t)
    # refuse a netlist that holds the wells already: signoff extract copies the completed one
    if any(l.split()[:1] and l.split()[0].lower().startswith("cwell_") for l in lines[start:end]):
        raise Garbled(f"{cell} holds well junctions already: give Magic's own netlist")
    vss = names.get("VSS")
    if vss is None:
        raise Garbled(f"{cell} has no VSS")
    add, values = [], {}
    for net in sorted(wells):
        if net.upper() not in names:
            raise Garbled(f"well net {net} is not in {cell}")
        if net.upper() not in bias:
            raise Garbled(f"no reverse bias for the well on {net}")
        area, perim = sum(w[0] for w in wells[net]), sum(w[1] for w in wells[net])
        c = sum(junction_ff(a, p, bias[net.upper()]) for a, p in wells[net])
        values[net] = (area, perim, c)
        add.append(f"* n-well junction on {net}: {area:.1f} um^2, {perim:.1f} um, at "
                   f"{bias[net.upper()]:g} V reverse (kit ddnwpsub)")
        add.append(f"Cwell_{net.lower()} {names[net.upper()]} {vss} {c:.4g}f")
    return "\n".join(lines[:end] + add + lines[end:]) + "\n", values


def main(argv):
    if len(argv) < 4:
        print("usage: wells.py GDS NETLIST OUT [NET=VOLTS ...]", file=sys.stderr)
        return 2
    bias = dict(BIAS)
    try:
        for a in argv[4:]:
            m = re.fullmatch(r"(\w+)=([0-9.]+)", a)
            if not m:
                raise Garbled(f"bias {a!r}")
            bias[m.group(1).upper()] = float(m.group(2))
        wells = read_wells(argv[1])
        try:
            with open(argv[2]) as f:
                text = f.read()
        except OSError as e:
            raise Garbled(f"cannot read {argv[2]}: {e}")
        out, values = annotate(text, wells, bias)
    except Garbled as e:
        print(f"wells.py: {e}", file=sys.stderr)
        return 2
    with open(argv[3], "w") as f:
        f.write(out)
    for net, (area, perim, c) in sorted(values.items()):
        n = net.lower()
        print(f"well_{n}_um2 = {area:.1f}")
        print(f"well_{n}_perim_um = {perim:.1f}")
        print(f"well_{n}_ff = {c:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

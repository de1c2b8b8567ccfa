# ZEBIN kit rules: LU.b and wide-line spacing
#
# Usage: $PYTHON_EXE scripts/rules.py GDS [TOPCELL]
# Prints "name = value" lines; exits 1 on a violation, 2 when the GDS, its top cell or a layer of the
# kit's layer properties cannot be had. Rule ids and values are those of SG13G2 Layout Rules
# (7.2 Latch-up; 5.16 Metal1; 5.17 Metaln; 5.25 TopMetal2) as the kit's KLayout deck codes them.
# A worst of "none" means no wide line, or no neighbour over the run within the search window.
import math
import os
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LUB_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
              "DigiSub.drawing"]
M25 = ["Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing"]

# LU.b: N+ Activ in PWell to a pSD-PWell tie, at most (um)
LU_B = 20.0
# The kit's deck grows the ties by 40 octagon steps and passes every N+ shape that touches them;
# this script holds every point of N+ to the rule text's 20 um circle, so it is the stricter.
DISC_POINTS = 512

# name, layers, wider than (um), run more than (um), space at least (um), layer cut from the wide lines
WIDE_RULES = [
    ("m1_wide", ["Metal1.drawing"], 0.30, 1.0, 0.22, None),      # M1.e
    ("m1_10um", ["Metal1.drawing"], 10.0, 10.0, 0.60, None),     # M1.f: the kit has it on Metal1 too
    ("m25_wide", M25, 0.39, 1.0, 0.24, None),                    # Mn.e
    ("m25_10um", M25, 10.0, 10.0, 0.60, None),                   # Mn.f
    # TM2.bR is a recommended rule in the kit, held here as binding; the kit leaves IND out of the
    # wide lines.
    ("tm2_wide", ["TopMetal2.drawing"], 5.0, 50.0, 5.0, "IND.drawing"),
]
# search for the least space out to this many times the rule
WINDOW = 10


def fail(msg):
    print(f"rules.py: {msg}", file=sys.stderr)
    sys.exit(2)


def read_layer_map():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LYP)
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        fail(f"cannot read the kit's layer properties {path}: {e}")
    lmap = {}
    for p in root.iter("properties"):
        m = re.match(r"(\d+)/(\d+)", p.findtext("source") or "")
        if p.findtext("name") and m:
            lmap[p.findtext("name")] = (int(m.group(1)), int(m.group(2)))
    return lmap


def load(gds, topname):
    if not os.path.isfile(gds):
        fail(f"no such file: {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        fail(f"cannot read {gds}: {e}")
    if topname:
        top = layout.cell(topname)
        if top is None:
            fail(f"no cell {topname} in {gds}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            fail(f"{gds} has {len(tops)} top cells: name one")
        top = layout.cell(tops[0])
    return layout, top


def disc(r):
    # Circumscribe the circle and round outward, so that the disc holds every point within r.
    n, rr = DISC_POINTS, r / math.cos(math.pi / DISC_POINTS)
    pts = []
    for k in range(n):
        a = (k + 0.5) * 2 * math.pi / n
        x, y = round(rr * math.cos(a), 6), round(rr * math.sin(a), 6)
        pts.append(db.Point(math.copysign(math.ceil(abs(x)), x), math.copysign(math.ceil(abs(y)), y)))
    return db.Polygon(pts)


def beyond(nplus, ties, r):
    return nplus - ties.minkowski_sum(disc(r)) if r > 0 else nplus - ties


def measure_lub(layout, top, layer):
    # derive PWell, N+ and ties as the kit does
    chip = db.Region(top.bbox())
    digisub = layer("DigiSub.drawing")
    pwell = chip - layer("PWell.block") - layer("NWell.drawing") - (digisub - digisub.sized(-1))
    activ = layer("Activ.drawing")
    nplus = ((activ - layer("pSD.drawing") - layer("nSD.block")) & pwell).merged()
    ties = (activ & layer("pSD.drawing") & pwell).merged()
    if nplus.is_empty():
        return 0, 0, "none"
    if ties.is_empty():
        return nplus.count(), nplus.count(), "inf"

    # count the N+ areas with a part beyond the rule
    rule = round(LU_B / layout.dbu)
    far = beyond(nplus, ties, rule)
    violations = nplus.interacting(far).count()

    # bisect for the farthest N+ point, to 1 dbu
    box = (nplus + ties).bbox()
    lo, hi = (rule, math.ceil(math.hypot(box.width(), box.height())) + 1) if violations else (0, rule)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if beyond(nplus, ties, mid).is_empty():
            hi = mid
        else:
            lo = mid
    return nplus.count(), violations, f"{hi * layout.dbu:.3f}"


def facing_pairs(metal, wide, space, run):
    # Measure unshielded: with shielding, as in the kit's deck, a neighbour that is wide itself
    # hides behind its own edge and two wide lines are never judged against each other.
    pairs = metal.separation_check(wide, space, min_projection=run + 1, shielded=False)
    # Count a pair of facing edges once: two wide lines give each pair in both orders.
    def key(e):
        return tuple(sorted([(e.p1.x, e.p1.y), (e.p2.x, e.p2.y)]))
    return pairs, {tuple(sorted([key(p.first), key(p.second)])) for p in pairs}


def measure_wide(layout, layer, layers, width, run, space, cut):
    dbu = layout.dbu
    lines, violations, worst = 0, 0, None
    for name in layers:
        # open the metal by half the width: what stays is wider
        metal = layer(name)
        half = round(width / 2 / dbu)
        wide = (metal - layer(cut) if cut else metal).sized(-half).sized(half)
        lines += wide.count()

        # check the space beside the wide lines over the run
        _, bad = facing_pairs(metal, wide, round(space / dbu), round(run / dbu))
        violations += len(bad)
        near, _ = facing_pairs(metal, wide, round(WINDOW * space / dbu), round(run / dbu))
        for p in near:
            worst = p.distance() if worst is None else min(worst, p.distance())
    return lines, violations, "none" if worst is None else f"{worst * dbu:.3f}"


def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: rules.py GDS [TOPCELL]")
    lmap = read_layer_map()
    layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)

    def layer(name):
        idx = layout.find_layer(*lmap[name])
        return db.Region(top.begin_shapes_rec(idx)).merged() if idx is not None else db.Region()

    # resolve every layer first
    needed = LUB_LAYERS + [n for r in WIDE_RULES for n in r[1] + ([r[5]] if r[5] else [])]
    missing = [n for n in needed if n not in lmap]
    if missing:
        fail(f"layers not in the kit's layer properties: {', '.join(missing)}")

    # measure LU.b
    areas, lub_bad, lub_worst = measure_lub(layout, top, layer)
    print(f"lub_nplus_areas = {areas}")
    print(f"lub_violations = {lub_bad}")
    print(f"lub_worst_um = {lub_worst}")
    failed = lub_bad > 0

    # measure the wide-line spaces
    for name, layers, width, run, space, cut in WIDE_RULES:
        lines, bad, worst = measure_wide(layout, layer, layers, width, run, space, cut)
        print(f"{name}_lines = {lines}")
        print(f"{name}_violations = {bad}")
        print(f"{name}_worst_um = {worst}")
        failed = failed or bad > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ZEBIN input stage layout

# Run from the project's root (writes build/gds/zebin_core.gds; -rd png=PATH adds a picture):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/zebin_core.py
# Sizes and nets are read from the schematic; placement is the table below. Each row of fingers
# has a bus of Metal3 tracks above it (drains, gates) and one below it (sources), reached by
# straight Metal2 stubs; nets in more than one bus meet on vertical Metal2 spines at the left.
# Every matched group is centred on one vertical line, so an x gradient cancels between rows too.
import os
import re
import sys
import pya

SCHEMATIC = "design/zebin_core.sp"
GDS = "build/gds/zebin_core.gds"
CELL = "zebin_core"

# Matched nets: each pair's two tracks lie side by side between two shield tracks, and its two
# spines between two shield spines, so both see the same neighbours.
PAIRS = [("INP", "INM"), ("IA", "IB"), ("DNP", "DNM"), ("DAP", "DBP"), ("DAN", "DBN"),
         ("GA", "GB"), ("DPP", "DPM"), ("CLA", "CLB")]
SHIELD = {"nmos": "VSS", "pmos": "VDD"}
SPINE_SHIELD = "VSS"
# GDS property of an n-well shape that names its net (read by scripts/wells.py)
NET_PROP = 1


def group(*pairs, centre=False):
    """A matched group: tuples of devices (a pair on one line), interleaved finger by finger."""
    return dict(devs=[d for p in pairs for d in p], pairs=[p for p in pairs if len(p) == 2],
                centre=centre)


def centred(*pairs):
    return group(*pairs, centre=True)


# place the rows from the bottom: (device type, body and tap net, groups from left to right)
# A group of pairs has a dummy finger at both ends. Even finger counts go A B .. B A (common
# centroid, mirrored about the group's centre); three fingers go A B B - A A B about a centre dummy.
# Single fingers cannot share a centroid: they go A B A B, so that every A-to-A distance equals its
# B-to-B one and a gradient moves IA and IB alike.
ROWS = [
    ("nmos", "VSS", [centred(("XWA1", "XWB1"), ("XWA5", "XWB5"), ("XWA2", "XWB2"))]),
    ("nmos", "VSS", [group(("XWA3", "XWB3")), centred(("XWA6", "XWB6")), group(("XWA4", "XWB4"))]),
    ("nmos", "VSS", [centred(("XWA7", "XWB7"), ("XWA8", "XWB8"), ("XWA10", "XWB10"),
                             ("XWA11", "XWB11"), ("XWA12", "XWB12"))]),
    ("nmos", "VSS", [group(("XFA2", "XFB2")), centred(("XFA1", "XFB1"))]),
    ("nmos", "VSS", [group(("XTN1",)), centred(("XN1", "XN2")), group(("XTN2",))]),
    ("pmos", "VDD", [centred(("XSN1", "XSN2"), ("XSN3", "XSN4"))]),
    ("pmos", "VDD", [centred(("XWA9", "XWB9"))]),
    ("pmos", "VDD", [group(("XTP1",)), centred(("XUA", "XUB")), group(("XTP2",))]),
    ("pmos", "TP", [centred(("XP1", "XP2"))]),
]

# layers (GDS layer, datatype)
L = {name: (n, d) for name, n, d in [
    ("Activ", 1, 0), ("GatPoly", 5, 0), ("Cont", 6, 0), ("Metal1", 8, 0), ("Via1", 19, 0),
    ("Metal2", 10, 0), ("Via2", 29, 0), ("Metal3", 30, 0), ("NWell", 31, 0),
    ("ThickGateOx", 44, 0), ("Metal2.pin", 10, 2), ("Metal2.text", 10, 25),
    ("Metal3.pin", 30, 2), ("Metal3.text", 30, 25), ("TEXT", 63, 0)]}

# rules used (um)
GAP = 1.0        # active to active inside a group
GROUP_GAP = 2.0  # between groups
TAP_GAP = 1.2    # tap row to device active (TGO.b beyond the oxide margin)
TAP_END = 1.2    # n-well tap row beyond the outer fingers
TGO_M = 0.7      # thick-gate oxide margin around a row's actives (the pmos cell has 0.62)
NW_M = 1.0       # n-well margin around a pmos row and its tap
W2 = 0.3         # Metal2 stub
W3 = 0.4         # Metal3 track
PITCH3 = 0.9     # track pitch
WS = 0.4         # Metal2 spine
PITCHS = 1.0     # spine pitch
SPINE_GAP = 3.0  # last spine to the leftmost finger
BUS_GAP = 1.2    # row edge to its first track
ROW_GAP = 1.5    # between one row's upper bus and the next row's lower bus
TALL = 18.0      # LU.a, LU.b (20 um to a tie): a row taller than this gets a second tap above it
V = 0.19         # Via1, Via2


def fail(msg):
    """Stop with a message and a non-zero status (klayout -r exits 0 on SystemExit(str))."""
    print(f"layout/zebin_core.py: {msg}", file=sys.stderr)
    sys.exit(1)


def um(s):
    """Read a SPICE length such as 40u or 450n, in um."""
    m = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", s)
    return float(m.group(1)) * {"u": 1, "n": 1e-3, "m": 1e3, "": 1e6}[m.group(2)]


def read_devices(path, cell):
    """Return the subcircuit's ports and {name: dict(d, g, s, b, type, w, l, ng)} of its MOS."""
    lines, cur, ports = [], None, []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    devs = {}
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            ports = tok[2:] if cur == cell else ports
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur == cell and tok[0][0] in "Xx":
            par = dict(t.split("=") for t in tok[6:])
            kind = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}[tok[5]]
            devs[tok[0]] = dict(d=tok[1], g=tok[2], s=tok[3], b=tok[4], type=kind,
                                w=um(par["w"]), l=um(par["l"]), ng=int(par.get("ng", 1)))
    if not devs:
        fail(f"no devices of {cell} in {path}")
    return ports, devs


def fingers(g, devs):
    """Order a group's fingers; None is a dummy."""
    names = g["devs"]
    ngs = {devs[n]["ng"] for n in names}
    if len(ngs) != 1:
        fail(f"group {names} mixes finger counts {sorted(ngs)}")
    n = ngs.pop()
    if not g["pairs"]:
        return names * n
    if n % 2 == 0:
        return [None] + (names + names[::-1]) * (n // 2) + [None]
    if n == 1:
        return [None] + names + [None]
    # split the offsets 1..n from the centre dummy into two sets of equal sum (n = 3, 7, 11 ..)
    if len(g["pairs"]) != 1 or n % 4 != 3:
        fail(f"no common centroid for {names} with {n} fingers each")
    a, b = names
    left, rest = set(), n * (n + 1) // 4
    for k in range(n, 0, -1):
        if k <= rest:
            left.add(k)
            rest -= k
    lhalf = [a if k in left else b for k in range(n, 0, -1)]
    rhalf = [b if k in left else a for k in range(1, n + 1)]
    return [None] + lhalf + [None] + rhalf + [None]


if pya.Library.library_by_name("SG13_dev") is None:
    fail("the kit's PCells (SG13_dev) are not loaded: set KLAYOUT_PATH")
ly = pya.Layout()
ly.technology_name = "sg13g2"
dbu = ly.dbu
top = ly.create_cell(CELL)
li = {k: ly.layer(*v) for k, v in L.items()}
if os.path.exists(GDS):
    os.remove(GDS)
ports, devs = read_devices(SCHEMATIC, CELL)
placed = [n for _, _, groups in ROWS for g in groups for n in g["devs"]]
if sorted(placed) != sorted(devs):
    fail(f"placement table and schematic differ: {sorted(set(placed) ^ set(devs))}")


def box(layer, x0, y0, x1, y1, net=None):
    b = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    if net is None:
        top.shapes(li[layer]).insert(b)
    else:
        top.shapes(li[layer]).insert(b, ly.properties_id([[NET_PROP, net]]))


def via(layer, x, y):
    box(layer, x - V / 2, y - V / 2, x + V / 2, y + V / 2)


pcells = {}


def unit_cell(kind, w, l):
    """A one-finger device of the kit, with its strips and gate read from the cell."""
    key = (kind, w, l)
    if key not in pcells:
        c = ly.create_cell("nmosHV" if kind == "nmos" else "pmosHV", "SG13_dev",
                           {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": 1})
        act = pya.Region(c.begin_shapes_rec(li["Activ"])).bbox().to_dtype(dbu)
        m1 = sorted(p.bbox().to_dtype(dbu).center().x
                    for p in pya.Region(c.begin_shapes_rec(li["Metal1"])).merged().each())
        poly = pya.Region(c.begin_shapes_rec(li["GatPoly"])).bbox().to_dtype(dbu)
        if len(m1) != 2 or poly.width() < 0.65 or w < 1.0:
            fail(f"no room for the stubs of a {kind} finger w={w} l={l}")
        pcells[key] = (c, act, m1[0], m1[1], poly)
    return pcells[key]


# ---- order each row's fingers and centre its centred group on x = 0 ----
plan = []       # per row: [(x of active left, device or None, unit device, group index)]
for r, (kind, tapnet, groups) in enumerate(ROWS):
    slots, x, centre = [], 0.0, None
    for k, g in enumerate(groups):
        ref = devs[g["devs"][0]]
        x_g = x
        for n in fingers(g, devs):
            d = devs[n] if n else ref
            if d["type"] != kind or d["b"] != tapnet:
                fail(f"{n} is a {d['type']} with its body on {d['b']}, not for this row")
            wu = round(d["w"] / d["ng"], 3)
            act = unit_cell(kind, wu, d["l"])[1]
            slots.append((x, n, d, wu))
            x += act.width() + GAP
        if g["centre"]:
            centre = (x_g + x - GAP) / 2
        x += GROUP_GAP - GAP
    if centre is None:
        fail(f"row {r} has no centred group")
    plan.append([(xs - centre, n, d, wu) for xs, n, d, wu in slots])
x_left = min(s[0][0] for s in plan)

# ---- place the rows, each between its two buses ----
stubs = []      # (net, x, y of its Via1, bus)
rows = []       # per row: dict of its geometry
for r, (kind, tapnet, groups) in enumerate(ROWS):
    shield = SHIELD[kind]
    row = dict(kind=kind, tap=tapnet, shield=shield)
    # collect each finger's nets: sources below, drains and gates above
    lo, hi = [], []
    for _, n, d, _ in plan[r]:
        lo.append(tapnet if n is None else d["s"])
        hi += [tapnet] * 2 if n is None else [d["d"], d["g"]]
    if kind == "pmos":
        lo.append(tapnet)
    row["lo"], row["hi"] = lo, hi
    rows.append(row)


def allot(nets, shield):
    """Order a bus's tracks from the row outward: shield, each pair and a shield, then the rest."""
    present = list(dict.fromkeys(nets))
    order = [shield] if shield in present else []
    for a, b in PAIRS:
        if a in present and b in present:
            if not order:
                order.append(shield)
            order += [a, shield, b, shield]
    done = set(order)
    order += [n for n in present if n not in done]
    return order


track_y = {}    # (bus, net) -> y of the net's own track (the first one, nearest the row)
shields = []    # (bus, y) of every shield track after the first
y = 0.0
for r, row in enumerate(rows):
    kind, tapnet = row["kind"], row["tap"]
    lo = allot(row["lo"], row["shield"])
    y += len(lo) * PITCH3 + BUS_GAP
    for i, net in enumerate(lo):
        ty = y - BUS_GAP - i * PITCH3 - W3 / 2
        if (2 * r, net) in track_y:
            shields.append((2 * r, net, ty))
        else:
            track_y[(2 * r, net)] = ty
    tap_y = y + 0.5
    y_dev = tap_y + 0.5 + TAP_GAP
    hmax = 0.0
    x_first, x_last = None, None
    for x, n, d, wu in plan[r]:
        c, act, xs, xd, poly = unit_cell(kind, wu, d["l"])
        x0, y0 = x - act.left, y_dev - act.bottom
        top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x0, y0)))
        s_net, d_net, g_net = (tapnet,) * 3 if n is None else (d["s"], d["d"], d["g"])
        sx, dx, gx = x0 + xs, x0 + xd, x0 + poly.center().x
        # tap the source strip at its foot, stub down
        box("Metal1", sx - 0.15, y_dev + 0.05, sx + 0.15, y_dev + 0.35)
        via("Via1", sx, y_dev + 0.2)
        stubs.append((s_net, sx, y_dev + 0.2, 2 * r))
        # tap the drain strip at its head, stub up
        box("Metal1", dx - 0.15, y_dev + wu - 0.35, dx + 0.15, y_dev + wu - 0.05)
        via("Via1", dx, y_dev + wu - 0.2)
        stubs.append((d_net, dx, y_dev + wu - 0.2, 2 * r + 1))
        # contact the gate on a poly head above the active, stub up
        gy = y_dev + wu
        box("GatPoly", x0 + poly.left, gy, x0 + poly.right, gy + 0.55)
        box("Cont", gx - 0.08, gy + 0.30, gx + 0.08, gy + 0.46)
        box("Metal1", gx - 0.15, gy + 0.20, gx + 0.15, gy + 0.56)
        via("Via1", gx, gy + 0.38)
        stubs.append((g_net, gx, gy + 0.38, 2 * r + 1))
        hmax = max(hmax, wu)
        x_first = x if x_first is None else x_first
        x_last = x + act.width()
    y_top = y_dev + hmax + 0.56
    box("ThickGateOx", x_first - TGO_M, y_dev - TGO_M, x_last + TGO_M, y_dev + hmax + TGO_M)
    # tie a tall row's far side too: the tap sits as far beyond the oxide as the lower one
    taps = [tap_y]
    if TAP_GAP + hmax > TALL:
        taps.append(y_dev + hmax + TGO_M + 0.5 + 0.5)
        y_top = taps[-1] + 0.5
    row.update(tap_y=tap_y, taps=taps, x_first=x_first, x_last=x_last, y_top=y_top)
    # upper bus, tracks from the row up
    hi = allot(row["hi"], row["shield"])
    y = y_top + BUS_GAP
    for i, net in enumerate(hi):
        ty = y + i * PITCH3 + W3 / 2
        if (2 * r + 1, net) in track_y:
            shields.append((2 * r + 1, net, ty))
        else:
            track_y[(2 * r + 1, net)] = ty
    y += len(hi) * PITCH3 + ROW_GAP

# ---- give a spine to each net in more than one bus, and to the substrate taps ----
buses = {}
for b, net in track_y:
    buses.setdefault(net, set()).add(b)
multi = [n for n in dict.fromkeys(["VSS", "VDD"] + ports + sorted(buses)) if len(buses.get(n, ())) > 1
         or n == "VSS"]
spine_nets = [n for n in ["VSS", "VDD"] if n in multi]
paired = [p for p in PAIRS if p[0] in multi and p[1] in multi]
for a, b in paired:
    spine_nets += [SPINE_SHIELD, a, SPINE_SHIELD, b]
spine_nets += [SPINE_SHIELD] if paired else []
spine_nets += [n for n in multi if n not in spine_nets]
x0_spine = x_left - SPINE_GAP - (len(spine_nets) - 1) * PITCHS
spines = [(net, x0_spine + i * PITCHS) for i, net in enumerate(spine_nets)]
spine_x = {}
for net, x in spines:
    spine_x.setdefault(net, x)

# ---- lay the tap rows ----
# A substrate tap runs from left of the spines to the row's end, Via1 onto each VSS spine; an
# n-well tap runs only along its devices, inside their well, with a stub at each end down to the
# well net's track: the well stays off the spines and the routing channel.
for r, row in enumerate(rows):
    tap_y = row["tap_y"]
    if row["kind"] == "nmos":
        x_tap0, x_end = x0_spine - 0.6, row["x_last"] + 0.5
    else:
        x_tap0, x_end = row["x_first"] - TAP_END, row["x_last"] + TAP_END
    length = x_end - x_tap0
    x_tap1 = x_tap0 + length
    tap = ly.create_cell("ptap1" if row["kind"] == "nmos" else "ntap1", "SG13_dev",
                         {"w": f"{length:.2f}u", "l": "1u"})
    if row["kind"] == "nmos":
        for ty in row["taps"]:
            top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x_tap0, ty - 0.5)))
            for net, x in spines:
                if net == row["tap"]:
                    via("Via1", x, ty)
    else:
        # the lower tap's stubs run down to the lower bus, an upper tap's up to the upper one
        for k, ty in enumerate(row["taps"]):
            top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x_tap0, ty - 0.5)))
            if k and (2 * r + 1, row["tap"]) not in track_y:
                fail(f"row {r}'s upper tap has no {row['tap']} track above it")
            for x in (x_tap0 + 0.4, x_tap1 - 0.4):
                via("Via1", x, ty)
                stubs.append((row["tap"], x, ty, 2 * r + min(k, 1)))
        box("NWell", x_tap0 - NW_M, tap_y - 0.5 - NW_M, x_end + NW_M, row["y_top"] + NW_M,
            net=row["tap"])

# ---- run the stubs to their tracks, Via2 at the crossing ----
reach = {}
for net, sx, sy, b in stubs:
    ty = track_y[(b, net)]
    box("Metal2", sx - W2 / 2, sy - W2 / 2 if ty > sy else sy + W2 / 2,
        sx + W2 / 2, ty + W3 / 2 if ty > sy else ty - W3 / 2)
    via("Via2", sx, ty)
    reach.setdefault((b, net), []).append(sx)

# ---- draw the tracks: from the spine where the net has one, a pair's two to one length ----
partner = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
tracks = []     # (net, y, x0, x1)
for (b, net), ty in track_y.items():
    xs = list(reach.get((b, net), []))
    if (b, partner.get(net)) in reach:
        xs += reach[(b, partner[net])]
    row = rows[b // 2]
    if net == row["shield"] and any((b, p) in track_y for p in partner):
        xs.append(row["x_last"])
    xa = spine_x[net] - 0.3 if net in spine_x else min(xs) - 0.3
    tracks.append((net, ty, xa, max(xs) + 0.3))
for b, net, ty in shields:
    tracks.append((net, ty, spine_x[net] - 0.3, rows[b // 2]["x_last"] + 0.3))
for net, ty, xa, xb in tracks:
    box("Metal3", xa, ty - W3 / 2, xb, ty + W3 / 2)

# ---- draw the spines, Via2 where a track of their net crosses ----
span = {net: [ty for n, ty, _, _ in tracks if n == net] for net in spine_x}
for r, row in enumerate(rows):
    if row["kind"] == "nmos":
        span[row["tap"]] += row["taps"]
full = [min(min(v) for v in span.values()), max(max(v) for v in span.values())]
for i, (net, x) in enumerate(spines):
    ys = span[net] if spine_x[net] == x else full
    box("Metal2", x - WS / 2, min(ys) - 0.4, x + WS / 2, max(ys) + 0.4)
    for n, ty, xa, xb in tracks:
        if n == net and xa <= x - 0.3 + 1e-6 and x < xb and min(ys) <= ty <= max(ys):
            via("Via2", x, ty)

# ---- label the ports on their spine's top, or on their track ----
for net in ports:
    if net in spine_x:
        x, y_ = spine_x[net], max(span[net]) + 0.2
        box("Metal2.pin", x - WS / 2, y_ - 0.2, x + WS / 2, y_ + 0.2)
        top.shapes(li["Metal2.text"]).insert(pya.DText(net, x, y_))
    else:
        (b, _), xs = next((k, v) for k, v in reach.items() if k[1] == net)
        x, y_ = max(xs), track_y[(b, net)]
        box("Metal3.pin", x - 0.3, y_ - W3 / 2, x + 0.3, y_ + W3 / 2)
        top.shapes(li["Metal3.text"]).insert(pya.DText(net, x, y_))

# ---- write ----
os.makedirs(os.path.dirname(GDS), exist_ok=True)
opt = pya.SaveLayoutOptions()
opt.gds2_write_timestamps = False
ly.write(GDS, opt)
bb = top.dbbox()
print(f"{GDS}: {bb.width():.1f} x {bb.height():.1f} um, {len(devs)} devices")

# ---- picture, with a line that says where it came from ----
png = globals().get("png")
if png:
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    shown = view.active_cellview().layout()
    note = pya.TextGenerator.default_generator().text(
        "zebin_core, drawn by layout/zebin_core.py", shown.dbu, 3.0)
    note.move(int(bb.left / shown.dbu), int((bb.bottom - 6.0) / shown.dbu))
    shown.cell(CELL).shapes(shown.layer(*L["TEXT"])).insert(note)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    # show the note in black (the kit draws its text layer in white)
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current().dup()
        if lp.source_layer == L["TEXT"][0] and lp.source_datatype == L["TEXT"][1]:
            lp.fill_color = lp.frame_color = 0x000000
            lp.dither_pattern = 0
            view.set_layer_properties(it, lp)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    frame = bb.enlarged(2.0, 2.0) + pya.DBox(bb.left, bb.bottom - 8.0, bb.left + 1, bb.bottom)
    width = 600
    view.save_image_with_options(png, width, int(width * frame.height() / frame.width()),
                                 0, 0, 0, frame, False)
    print(f"{png} written")

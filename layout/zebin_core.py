# ZEBIN input stage layout

# Run from the project's root (writes build/gds/zebin_core.gds; -rd png=PATH adds a picture):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/zebin_core.py
# Sizes and nets are read from the schematic; placement is the table below. Each row of fingers
# has a bus of Metal3 tracks above it (drains, gates) and one below it (sources), a track a net,
# reached by straight Metal2 stubs; nets in more than one bus, and the tap rows, meet on
# vertical Metal2 spines at the left edge.
import os
import re
import sys
import pya

SCHEMATIC = "design/zebin_core.sp"
GDS = "build/gds/zebin_core.gds"
CELL = "zebin_core"

# place the rows from the bottom: (device type, body and tap net, groups)
# A group (devices, dummy net) is interleaved finger by finger, reversed every other finger (ABBA
# for a pair), in one orientation; with a dummy net it gets a dummy finger at both ends, every
# terminal on that net.
ROWS = [
    ("nmos", "VSS", [(["XWA1", "XWB1"], None), (["XWA2", "XWB2"], None), (["XWA5", "XWB5"], None)]),
    ("nmos", "VSS", [(["XWA3", "XWB3"], None), (["XWA4", "XWB4"], None), (["XWA6", "XWB6"], None)]),
    ("nmos", "VSS", [(["XFA1", "XFB1"], None), (["XFA2", "XFB2"], None)]),
    ("nmos", "VSS", [(["XTN1"], None), (["XTN2"], None), (["XN1", "XN2"], "VSS")]),
    ("pmos", "VDD", [(["XSN1", "XSN3", "XSN2", "XSN4"], None)]),
    ("pmos", "VDD", [(["XUA", "XUB"], None), (["XTP1"], None), (["XTP2"], None)]),
    ("pmos", "TP", [(["XP1", "XP2"], "TP")]),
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
TGO_M = 0.7      # thick-gate oxide margin around a row's actives (the pmos cell has 0.62)
NW_M = 1.0       # n-well margin around a pmos row and its tap
W2 = 0.3         # Metal2 stub
W3 = 0.4         # Metal3 track
PITCH3 = 0.9     # track pitch
WS = 0.4         # Metal2 spine
PITCHS = 1.0     # spine pitch
BUS_GAP = 1.2    # row edge to its first track
ROW_GAP = 1.5    # between one row's upper bus and the next row's lower bus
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


def interleave(names, devs):
    """Order a group's fingers: names forward, then reversed, finger by finger."""
    left = {n: devs[n]["ng"] for n in names}
    order, k = [], 0
    while any(left.values()):
        for n in (names if k % 2 == 0 else names[::-1]):
            if left[n]:
                order.append(n)
                left[n] -= 1
        k += 1
    return order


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
placed = {n for _, _, groups in ROWS for names, _ in groups for n in names}
if placed != set(devs):
    fail(f"placement table and schematic differ: {sorted(placed ^ set(devs))}")


def box(layer, x0, y0, x1, y1):
    top.shapes(li[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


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


# ---- place the rows, each between its two buses ----
stubs = []      # (net, x, y of its Via1, bus)
taps = []       # (net, device type, x of the row's end, y of the tap row, y of the row's top)
track_y = {}    # (bus, net) -> y; bus 2r lies below row r, bus 2r+1 above it
y = 0.0
for r, (kind, tapnet, groups) in enumerate(ROWS):
    lo, hi = [], []
    for names, dummy in groups:
        for n in names:
            d = devs[n]
            if d["type"] != kind or d["b"] != tapnet:
                fail(f"{n} is a {d['type']} with its body on {d['b']}, not for this row")
            lo += [d["s"]]
            hi += [d["d"], d["g"]]
        lo += [dummy] if dummy else []
        hi += [dummy] if dummy else []
    # lower bus, tracks from the top down
    lo = list(dict.fromkeys(lo))
    y += len(lo) * PITCH3 + BUS_GAP
    track_y.update({(2 * r, net): y - BUS_GAP - i * PITCH3 - W3 / 2 for i, net in enumerate(lo)})
    tap_y = y + 0.5
    y_dev = tap_y + 0.5 + TAP_GAP
    # place fingers left to right, one orientation: source left, drain right, gate up
    x = 0.0
    hmax = 0.0
    for names, dummy in groups:
        ref = devs[names[0]]
        for n in [None] * bool(dummy) + interleave(names, devs) + [None] * bool(dummy):
            d = devs[n] if n else ref
            wu = round(d["w"] / d["ng"], 3)
            c, act, xs, xd, poly = unit_cell(kind, wu, d["l"])
            x0, y0 = x - act.left, y_dev - act.bottom
            top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x0, y0)))
            s_net, d_net, g_net = (dummy,) * 3 if n is None else (d["s"], d["d"], d["g"])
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
            x += act.width() + GAP
        x += GROUP_GAP - GAP
    x_end = x - GROUP_GAP
    box("ThickGateOx", -TGO_M, y_dev - TGO_M, x_end + TGO_M, y_dev + hmax + TGO_M)
    taps.append((tapnet, kind, x_end, tap_y, y_dev + hmax + 0.56))
    # upper bus, tracks from the bottom up
    hi = list(dict.fromkeys(hi))
    y = y_dev + hmax + 0.56 + BUS_GAP
    track_y.update({(2 * r + 1, net): y + i * PITCH3 + W3 / 2 for i, net in enumerate(hi)})
    y += len(hi) * PITCH3 + ROW_GAP

# ---- give a spine to each net in more than one bus, and to each tap net ----
buses = {}
for b, net in track_y:
    buses.setdefault(net, set()).add(b)
tap_nets = [t[0] for t in taps]
spine_nets = [n for n in dict.fromkeys(tap_nets + ports + sorted(buses))
              if len(buses.get(n, ())) > 1 or n in tap_nets]
spine_x = {net: 1.0 + i * PITCHS for i, net in enumerate(spine_nets)}
x_shift = 1.0 + len(spine_nets) * PITCHS + 2.0
top.transform(pya.DTrans(x_shift, 0))
stubs = [(net, sx + x_shift, sy, b) for net, sx, sy, b in stubs]

# ---- lay the tap rows, from left of their spine to the row's end, Via1 onto the spine ----
for tapnet, kind, x_end, tap_y, y_top in taps:
    x_tap0 = spine_x[tapnet] - 0.6
    length = x_end + x_shift + 0.5 - x_tap0
    tap = ly.create_cell("ptap1" if kind == "nmos" else "ntap1", "SG13_dev",
                         {"w": f"{length:.2f}u", "l": "1u"})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x_tap0, tap_y - 0.5)))
    via("Via1", spine_x[tapnet], tap_y)
    if kind == "pmos":
        box("NWell", x_tap0 - NW_M, tap_y - 0.5 - NW_M, x_end + x_shift + NW_M, y_top + NW_M)

# ---- run the stubs to their tracks, Via2 at the crossing ----
reach = {}
for net, sx, sy, b in stubs:
    ty = track_y[(b, net)]
    box("Metal2", sx - W2 / 2, sy - W2 / 2 if ty > sy else sy + W2 / 2,
        sx + W2 / 2, ty + W3 / 2 if ty > sy else ty - W3 / 2)
    via("Via2", sx, ty)
    reach.setdefault((b, net), []).append(sx)

# ---- draw the tracks, to the spine where the net has one ----
for (b, net), xs in reach.items():
    ty = track_y[(b, net)]
    xa = spine_x[net] if net in spine_x else min(xs)
    box("Metal3", xa - 0.3, ty - W3 / 2, max(xs) + 0.3, ty + W3 / 2)
    if net in spine_x:
        via("Via2", spine_x[net], ty)

# ---- draw the spines ----
span = {net: [track_y[k] for k in reach if k[1] == net] + [t[3] for t in taps if t[0] == net]
        for net in spine_x}
for net, sx in spine_x.items():
    box("Metal2", sx - WS / 2, min(span[net]) - 0.4, sx + WS / 2, max(span[net]) + 0.4)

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

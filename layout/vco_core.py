#!/usr/bin/env python3
# =============================================================================
# vco_core.py    Layout of the LC core vco_core from kit PCells
# =============================================================================

import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [root, root + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# -----------------------------------------------------------------------------
# Layers and helpers
# -----------------------------------------------------------------------------

LAYERS = {
    "GatPoly": (5, 0),   "Metal1": (8, 0),     "Metal2": (10, 0),     "pSD": (14, 0),
    "Metal3": (30, 0),   "NWell": (31, 0),     "Metal4": (50, 0),     "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_core")
cells = {}

# Coordinates are written for the west (la) half. With flip = -1 every shape,
# instance and label is drawn mirrored about the axis, and swap() renames the
# nets of the la side to those of the lb side.
flip = 1


def swap(net):
    """The net of the mirrored half: la and lb, ga1 and gb1, s0a and s0b."""
    if flip == 1:
        return net
    pairs = {"la": "lb", "lb": "la"}
    if net in pairs:
        return pairs[net]
    if net[:2] in ("ga", "gb"):
        return ("gb" if net[1] == "a" else "ga") + net[2:]
    if net[0] == "s" and net[-1] in "ab" and len(net) == 3:
        return net[:2] + ("b" if net[-1] == "a" else "a")
    return net


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x1, y1, x2, y2):
    """A box on one layer, returned in cell coordinates."""
    x1, x2 = sorted((flip * x1, flip * x2))
    box = db.DBox(x1, min(y1, y2), x2, max(y1, y2))
    top.shapes(layer(name)).insert(box)
    return box


def wire(name, points, width):
    """A Manhattan path with square ends, so segments join cleanly."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        half = width / 2
        rect(name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(name, text, x, y):
    number, _ = LAYERS[name]
    top.shapes(layout.layer(number, 25)).insert(db.DText(swap(text), flip * x, y))


def device(kind, x=0.0, y=0.0, rotate=0, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    trans = db.DCplxTrans(1, rotate, False, x, y)
    if flip == -1:
        trans = db.DCplxTrans(1, 180, True, 0, 0) * trans
    return top.insert(db.DCellInstArray(cells[key].cell_index(), trans))


def shapes(instance, name):
    """Boxes of one layer of a placed PCell, in west coordinates."""
    found = set()
    iterator = instance.cell.begin_shapes_rec(layer(name))
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            box = shape.dbbox().transformed(instance.dcplx_trans * iterator.dtrans())
            found.add((round(flip * box.left, 3), round(box.bottom, 3), round(flip * box.right, 3), round(box.top, 3)))
        iterator.next()
    return sorted((min(a, c), b, max(a, c), d) for a, b, c, d in found)


def extent(instance, name):
    """Bounding box of one layer of a placed PCell, in west coordinates."""
    boxes = shapes(instance, name)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def via(x, y, bottom, top_layer, columns=1, rows=1, top_columns=1, top_rows=1):
    """A via stack, with pads on the thin metals between its ends for their minimum area."""
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": top_columns, "vt1_rows": top_rows, "vt2_columns": top_columns, "vt2_rows": top_rows}
    key = ("via_stack", tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell("via_stack", "SG13_dev", params)
    top.insert(db.DCellInstArray(cells[key].cell_index(), db.DCplxTrans(1, 0, False, flip * x, y)))
    names = ["GatPoly"] + METALS
    for name in names[names.index(bottom) + 1:names.index(top_layer)]:
        if name in ("Metal2", "Metal3", "Metal4"):
            rect(name, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def strips(instance):
    """Source and drain strips of a MOS PCell, as their x centres from west to east."""
    return sorted({round((b[0] + b[2]) / 2, 3) for b in shapes(instance, "Metal1") if b[2] - b[0] < 0.2})


def gate_bar(instance, side=1):
    """Poly bar and contacts across every finger, on the top (1) or bottom (-1) end."""
    fingers = [b for b in shapes(instance, "GatPoly") if b[3] - b[1] > 0.5]
    centres = sorted((b[0] + b[2]) / 2 for b in fingers)
    edge = max(b[3] for b in fingers) - 0.18 if side == 1 else min(b[1] for b in fingers) + 0.18
    x1, x2 = centres[0] - 0.2, centres[-1] + 0.2
    rect("GatPoly", x1, edge + side * 0.14, x2, edge + side * 0.50)
    for x in centres:
        via(x, edge + side * 0.32, "GatPoly", "Metal1")
    return rect("Metal1", x1, edge + side * 0.19, x2, edge + side * 0.45)


def strap(xs, y, x1=None, x2=None, width=1.2):
    """Metal2 strap across strips at height y, with a via on each strip it joins."""
    for x in xs:
        via(x, y, "Metal1", "Metal2", 1, 2)
    left = min(xs + ([x1] if x1 is not None else []))
    right = max(xs + ([x2] if x2 is not None else []))
    rect("Metal2", left - 0.35, y - width / 2, right + 0.35, y + width / 2)


def width(ng, l):
    """Diffusion width of an nmos or pmos PCell."""
    return ng * (l + 0.38) + 0.3


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

RING = 1.0                            # ptap ring width
EDGE_X = 68.5                         # half width of the cell
TOP_Y = 156.0                         # height of the cell
COLUMN_X = 40.5                       # centre of each tank capacitor column
TRUNK = 14.0                          # la and lb trunks, TopMetal2
TAP_X = 18.6                          # substrate ties beside the centre column
RES_X = [20.3, 21.7, 23.1, 24.5]      # bank resistors, banks 0 to 3
JOG_X = [29.6, 30.6, 31.6, 31.6]      # Metal5 from the bank plates to the switch rows
BAND_X = [6.0, 8.0, 10.0, 12.0]       # band lines, Metal4, west of the axis
VDD_X = 6.0                           # vdd line, Metal4, east of the axis
VCTRL_X = 3.0                         # vctrl pin, west of the axis

Y_MT = 24.0                           # tail mirror
Y_SWITCH = [93.0, 83.0, 73.0, 63.0]   # bank switch rows, banks 0 to 3
Y_NMOS = 103.5
Y_PMOS = 116.5
Y_CX = 131.0

# south band
Y_VCTRL, Y_VDD = 2.2, 3.4
Y_BANK = [4.6, 5.8, 7.0, 8.2]         # b0n to b3n
Y_VBM, Y_VBL = 9.4, 10.6
Y_INV_N, Y_INV_P, Y_INV_TAP = 12.5, 15.5, 18.3

# tank capacitors
BANK_UNITS = [1, 2, 4, 8]
BANK_ROWS = [[0], [1], [2, 3], [4, 5, 6, 7]]   # rows of two units from the top
BANK_RES = [60.0, 60.0, 30.0, 15.0]
BANK_TOP = 126.5
UNIT = 6.5
UNIT_PITCH = 8.0                      # TopMetal1 plates 1.64 apart
BANK_GAP = 0.3                        # wide Metal5 plates of two banks 0.6 apart
COUPLING = {1: (25.0, 128.0), 3: (22.0, 39.0), 2: (18.0, 19.2)}   # size, bottom

# varactor column
VARACTOR = {1: (9.0, 9, "vdd"), 2: (4.5, 5, "vbm"), 3: (7.0, 7, "vbl")}   # width, fingers, bias
VARACTOR_X = [-67.0, -63.22]          # rfnmos pairs, 3.28 um wide at most
GATE_VIA_X = -59.19
GATE_RES_X = -58.19
VCTRL_LINE_X = -57.19
BIAS_X = {"vdd": -56.49, "vbl": -55.79, "vbm": -55.09}


def ring():
    """Substrate guard ring of ptap, vss."""
    # The side strips stop 0.3 um short of the corners and are joined on Metal1
    # and pSD, because abutted ptap1 contacts come closer than Cnt.b allows.
    inner = TOP_Y - 2 * RING - 0.6
    for x in (-EDGE_X, EDGE_X - RING):
        device("ptap1", x, RING + 0.3, w="1u", l=f"{inner:.2f}u")
        for y in (RING - 0.2, TOP_Y - RING - 0.6):
            rect("Metal1", x + 0.08, y, x + 0.92, y + 0.8)
            rect("pSD", x - 0.03, y, x + 1.03, y + 0.8)
    for y in (0.0, TOP_Y - RING):
        device("ptap1", EDGE_X, y, rotate=90, w="1u", l=f"{2 * EDGE_X:.2f}u")
    label("Metal1", "vss", 3.0, 0.5)


def resistor(x, y, w, l):
    """An rppd with its body from y to y + l, centred on x; returns the bottom and top terminals."""
    device("rppd", x - w / 2, y, w=f"{w}u", l=f"{l}u", b=0)
    return y - 0.28, y + l + 0.28


def tie_dummy(instance):
    """Gate, source and drain of a dummy finger joined on Metal1."""
    bar = gate_bar(instance)
    xs = strips(instance)
    rect("Metal1", xs[0] - 0.08, bar.bottom - 0.5, xs[-1] + 0.08, bar.top)


# -----------------------------------------------------------------------------
# Cross-coupled pairs
# -----------------------------------------------------------------------------

def pair_row(kind, y0, finger, ng, l, levels):
    """One pair as A B B A halves with a tied dummy at each end, A = drain la, B = drain lb."""
    global flip
    half = width(ng, l)
    halves, bars, taps = [], [], []

    # halves, dummies and well or substrate ties
    for flip in (1, -1):
        b = device(kind, -0.5 - half, y0, w=f"{finger * ng}u", l=f"{l}u", ng=ng)
        a = device(kind, -1.3 - 2 * half, y0, w=f"{finger * ng}u", l=f"{l}u", ng=ng)
        dummy_x = -2.1 - 2 * half - width(1, l)
        dummy = device(kind, dummy_x, y0, w=f"{finger}u", l=f"{l}u", ng=1)
        tap_x = dummy_x - 1.7
        device("ntap1" if kind == "pmos" else "ptap1", tap_x, y0, w="1u", l=f"{finger}u")
        bars += [gate_bar(a), gate_bar(b)]
        tie_dummy(dummy)
        rect("Metal1", tap_x + 0.1, y0 + finger - 1.2, strips(dummy)[0] + 0.08, y0 + finger - 0.8)
        halves += [a, b]
        taps.append(flip * (tap_x + 0.5))
    flip = 1

    # source, la and lb straps
    y_source, y_a, y_b = (y0 + level for level in levels)
    sources, drains = [], {"a": [], "b": []}
    for instance, name in zip(halves, "abab"):
        xs = strips(instance)
        sources += xs[0::2]
        drains[name] += xs[1::2]
    end = max(taps) + 1.5
    if kind == "pmos":
        strap(sources + taps, y_source)
        rect("NWell", -end + 1.0, y0 - 0.5, end - 1.0, y0 + finger + 0.5)
    else:
        strap(sources, y_source)
        for tap in taps:
            rect("Metal1", tap, y0 + 1.0, TAP_X if tap > 0 else -TAP_X, y0 + 1.6)
    reach = max(abs(bar.center().x) for bar in bars)
    strap(drains["a"], y_a, -end, reach)
    strap(drains["b"], y_b, -reach, end)

    # cross-coupled gates, each half on the other side's strap
    for bar, name in zip(bars, "abab"):
        x, y = bar.center().x, bar.center().y
        target = y_b if name == "a" else y_a
        via(x, y, "Metal1", "Metal3")
        via(x, target, "Metal2", "Metal3")
        wire("Metal3", [(x, y), (x, target)], 0.3)

    # risers to the trunks
    for name, y, side in (("la", y_a, -1), ("lb", y_b, 1)):
        via(side * end, y, "Metal2", "TopMetal2", 2, 2)
        rect("TopMetal2", side * (end - 1.0), y - 1.0, side * (COLUMN_X - TRUNK / 2 + 0.5), y + 1.0)
        label("Metal2", name, side * end, y)
    return y_source


def pairs():
    """Both pairs, with vdd and tail taken to the axis."""
    y_source = pair_row("pmos", Y_PMOS, 8.0, 8, 0.13, (0.9, 3.6, 5.6))
    via(VDD_X, y_source, "Metal2", "Metal4", 2, 2)
    y_tail = pair_row("nmos", Y_NMOS, 10.0, 4, 0.18, (0.9, 4.5, 7.0))
    via(0, y_tail, "Metal2", "Metal3", 2, 2)
    wire("Metal3", [(0, y_tail), (0, Y_MT + 28.5)], 2.0)
    label("Metal3", "tail", 0, y_tail - 2.0)


# -----------------------------------------------------------------------------
# Tank capacitors, trunks and pins
# -----------------------------------------------------------------------------

def mim(x, y, size):
    """A cap_cmim with its MIM from (x, y), size square; returns the MIM box."""
    device("cmim", x, y, w=f"{size}u", l=f"{size}u")
    return x, y, x + size, y + size


def top_plate(box, columns, rows, x=None):
    """TopVia2 array from a MIM top plate to the TopMetal2 above it."""
    x = (box[0] + box[2]) / 2 if x is None else x
    via(x, (box[1] + box[3]) / 2, "TopMetal1", "TopMetal2", top_columns=columns, top_rows=rows)


def column():
    """Coupling and bank capacitors of one side under its TopMetal2 trunk; returns the bias line ends."""
    ends = {"vctrl": 0.0}
    left = -COLUMN_X - TRUNK / 2
    rect("TopMetal2", left, COUPLING[2][1] + 1.0, left + TRUNK, TOP_Y)
    label("TopMetal2", "la", -COLUMN_X, TOP_Y - 0.5)

    # coupling caps and their varactor groups
    for k, (size, bottom) in COUPLING.items():
        box = mim(-COLUMN_X - size / 2, bottom, size)
        top_plate(box, int((TRUNK - 1.0 + 1.06) / 1.96), int((size - 1.2 + 1.06) / 1.96))
        ends[VARACTOR[k][2]], vctrl_y = varactor(k, bottom)
        ends["vctrl"] = max(ends["vctrl"], vctrl_y)

    # bank units, one Metal5 plate a bank
    for k, rows in enumerate(BANK_ROWS):
        units = []
        for row in rows:
            y = BANK_TOP - UNIT - row * UNIT_PITCH - BANK_GAP * k
            for x in (-COLUMN_X - 0.75 - UNIT, -COLUMN_X + 0.75):
                if len(units) < BANK_UNITS[k]:
                    units.append(mim(x, y, UNIT))
                    top_plate(units[-1], 2, 2)
        right = max(u[2] for u in units) + 0.6
        bottom = min(u[1] for u in units) - 0.6
        top_edge = max(u[3] for u in units) + 0.6
        rect("Metal5", min(u[0] for u in units) - 0.6, bottom, right, top_edge)
        # each bank jogs east of the lower banks' jogs, so no tab crosses a jog
        y_switch = Y_SWITCH[k] + (2.0 if flip == 1 else 5.0)
        y_tab = top_edge - 3.5 if k < 3 else y_switch
        wire("Metal5", [(right - 0.5, y_tab), (-JOG_X[k], y_tab), (-JOG_X[k], y_switch)], 0.6)
        via(-JOG_X[k], y_switch, "Metal2", "Metal5")
    return ends


def cross_cap():
    """XCX: top plate la from the west trunk, bottom plate lb out to the east trunk."""
    size = 19.5
    box = mim(-size / 2, Y_CX, size)
    y = Y_CX + size / 2
    top_plate(box, 3, 8, x=-6.0)
    rect("TopMetal2", -COLUMN_X + TRUNK / 2, y - 2.0, -3.5, y + 2.0)
    rect("Metal5", size / 2, y - 1.5, size / 2 + 3.6, y + 1.5)
    via(size / 2 + 2.9, y, "Metal5", "TopMetal2", top_columns=1, top_rows=2)
    rect("TopMetal2", size / 2 + 1.8, y - 2.0, COLUMN_X - TRUNK / 2, y + 2.0)


# -----------------------------------------------------------------------------
# Varactor groups
# -----------------------------------------------------------------------------

def varactor(k, bottom):
    """Two rfnmos of group k beside its coupling cap, with the gate resistor to its bias."""
    total, fingers, bias = VARACTOR[k]
    y0 = bottom + 1.0
    devices = [device("rfnmos", x, y0, w=f"{total}u", l="0.5u", ng=fingers) for x in VARACTOR_X]

    # gate ring vias, vctrl straps and guard rings to the cell ring
    gate_y = None
    for instance in devices:
        box = extent(instance, "pSD")
        gate_y = box[3] - 0.86
        via((box[0] + box[2]) / 2, gate_y, "Metal1", "Metal2")
        stubs = shapes(instance, "Metal2")
        rect("Metal2", stubs[0][0], y0 - 0.7, stubs[0][2], max(b[3] for b in stubs))
        rect("Metal1", box[0] - 0.9, y0 + 1.0, box[0] + 0.3, y0 + 1.6)
    wire("Metal2", [(VARACTOR_X[0] + 1.5, y0 - 0.4), (VCTRL_LINE_X, y0 - 0.4)], 0.6)
    via(VCTRL_LINE_X, y0 - 0.4, "Metal2", "Metal3")

    # gate line to the coupling cap and the gate resistor
    low, high = resistor(GATE_RES_X, y0 + 0.88, 0.5, 9.5)
    via(GATE_RES_X, high, "Metal1", "Metal2")
    wire("Metal2", [(VARACTOR_X[0] + 1.5, gate_y), (GATE_RES_X, gate_y), (GATE_RES_X, high)], 0.3)
    via(GATE_VIA_X, gate_y, "Metal2", "Metal5")
    rect("Metal5", GATE_VIA_X - 0.5, gate_y - 0.6, -COLUMN_X - COUPLING[k][0] / 2, gate_y + 0.6)
    label("Metal2", f"ga{k}", GATE_VIA_X, gate_y)
    wire("Metal1", [(GATE_RES_X, low), (BIAS_X[bias], low)], 0.3)
    via(BIAS_X[bias], low, "Metal1", "Metal4")
    return low, y0 - 0.4


# -----------------------------------------------------------------------------
# Bank switches and resistors
# -----------------------------------------------------------------------------

def switch_row(k):
    """Switch of bank k as two mirrored halves of 8 um fingers, s_ka outermost on the west."""
    global flip
    m = BANK_UNITS[k]
    y0 = Y_SWITCH[k]
    half = width(m, 0.13)
    halves = []
    for flip in (1, -1):
        halves.append(device("nmos", -0.5 - half, y0, w=f"{8 * m}u", l="0.13u", ng=m))
        bar = gate_bar(halves[-1])
    flip = 1

    # gate bar out to the band line
    rect("Metal1", -BAND_X[k] - 0.3, bar.bottom, bar.right, bar.top)
    via(-BAND_X[k], bar.center().y, "Metal1", "Metal4")

    # s_ka strap to the west plate, s_kb strap to the east plate
    west = strips(halves[0])
    side_a = west[0::2] + [-x for x in west[1::2]]
    side_b = west[1::2] + [-x for x in west[0::2]]
    y_a, y_b = y0 + 2.0, y0 + 5.0
    strap(side_a, y_a, -JOG_X[k], None)
    strap(side_b, y_b, None, JOG_X[k])
    label("Metal2", f"s{k}a", -RES_X[k] - 1.0, y_a)
    label("Metal2", f"s{k}b", RES_X[k] + 1.0, y_b)
    return y_a, y_b


def bank_resistors(k, y_a, y_b):
    """R_ka and R_kb from the switch straps down to the b_kn line of the south band."""
    length = BANK_RES[k]
    for x, y in ((-RES_X[k], y_a), (RES_X[k], y_b)):
        low, high = resistor(x, y - length - 0.28, 0.5, length)
        via(x, high, "Metal1", "Metal2")
        via(x, low, "Metal1", "Metal3")
        wire("Metal3", [(x, low), (x, Y_BANK[k])], 0.3)
        via(x, Y_BANK[k], "Metal2", "Metal3")
    wire("Metal2", [(-RES_X[k], Y_BANK[k]), (RES_X[k], Y_BANK[k])], 0.6)


# -----------------------------------------------------------------------------
# Tail mirror, its filter and CT
# -----------------------------------------------------------------------------

def tail():
    """MB0 on the axis between the two halves of MT, RF above it and CT over the mirror."""
    global flip

    # MB0 diode and itail pin
    mb = device("nmos", -width(2, 0.5) / 2, Y_MT, w="64u", l="0.5u", ng=2)
    mb_bar = gate_bar(mb)
    rect("Metal1", -0.08, Y_MT + 31.5, 0.08, mb_bar.top)
    via(0, Y_MT + 3.0, "Metal1", "Metal3", 1, 2)
    wire("Metal3", [(0, 0.2), (0, Y_MT + 3.0)], 0.4)
    label("Metal3", "itail", 0, 0.3)

    # MT halves, dummies and substrate ties
    halves, bars = [], []
    for flip in (1, -1):
        x = -width(2, 0.5) / 2 - 0.8 - width(15, 0.5)
        halves.append(device("nmos", x, Y_MT, w="480u", l="0.5u", ng=15))
        bars.append(gate_bar(halves[-1]))
        dummy = device("nmos", x - 0.8 - width(1, 0.5), Y_MT, w="32u", l="0.5u", ng=1)
        tie_dummy(dummy)
        rect("Metal1", -TAP_X, Y_MT + 15.0, strips(dummy)[0], Y_MT + 15.6)
        device("ptap1", -TAP_X - 0.5, Y_MT, w="1u", l=f"{Y_NMOS + 2.0 - Y_MT:.2f}u")
    flip = 1

    # vss and tail straps
    west = strips(halves[0])
    strap(west[1::2] + [-x for x in west[1::2]] + strips(mb)[0::2], Y_MT + 1.0, -TAP_X, TAP_X)
    strap(west[0::2] + [-x for x in west[0::2]], Y_MT + 28.5)

    # The ties reach the ring on Metal1, because LVS refuses a vss that meets
    # the ring only through the substrate.
    for x in (-TAP_X, TAP_X):
        via(x, Y_MT + 1.0, "Metal1", "Metal2", 2, 2)
        wire("Metal1", [(x, RING), (x, Y_MT + 1.0)], 1.2)

    # RF from itail to the MT gates
    low, high = resistor(0, mb_bar.top + 1.0, 2.0, 3.6)
    rect("Metal1", -0.3, mb_bar.bottom, 0.3, low)
    via(0, high, "Metal1", "Metal2")
    ends = [(bar.center().x, bar.center().y) for bar in bars]
    for x, y in ends:
        via(x, y, "Metal1", "Metal2")
    wire("Metal2", [ends[0], (ends[0][0], high), (ends[1][0], high), ends[1]], 0.4)
    label("Metal2", "tgate", 3.0, high)

    # CT over the mirror, top plate down to the tail strap
    box = mim(-10.0, Y_MT + 4.0, 20.0)
    top_plate(box, 3, 3)
    rect("TopMetal2", -1.5, Y_MT + 14.0, 1.5, Y_MT + 29.5)
    via(0, Y_MT + 28.5, "Metal2", "TopMetal2", 2, 2)
    for x in (-2.5, 2.5):
        rect("Metal5", x - 0.5, Y_MT + 0.6, x + 0.5, Y_MT + 3.6)
        via(x, Y_MT + 1.0, "Metal2", "Metal5")


# -----------------------------------------------------------------------------
# Band inverters, bias divider and south pins
# -----------------------------------------------------------------------------

def inverters():
    """Band inverters under their band lines, b_kn down to the south band."""
    for k in range(4):
        x = -BAND_X[k] + 0.3
        n = device("nmos", x, Y_INV_N, w="1u", l="0.13u", ng=1)
        p = device("pmos", x, Y_INV_P, w="2u", l="0.13u", ng=1)
        low, high = gate_bar(n, 1), gate_bar(p, -1)

        # input via west of the gate, clear of the output riser on Metal3
        rect("Metal1", x - 0.6, low.bottom, x + 0.405, high.top)
        via(x - 0.3, (low.bottom + high.top) / 2, "Metal1", "Metal4")
        wire("Metal4", [(-BAND_X[k], 0.2), (-BAND_X[k], Y_SWITCH[k] + 8.32)], 0.4)
        label("Metal4", f"band{k}", -BAND_X[k], 0.3)

        # output down to b_kn, rails to vss and the well tie
        out = x + 0.66
        via(out, Y_INV_N + 0.5, "Metal1", "Metal3", 1, 2)
        via(out, Y_INV_P + 1.0, "Metal1", "Metal3", 1, 2)
        wire("Metal3", [(out, Y_INV_P + 1.0), (out, Y_BANK[k])], 0.3)
        via(out, Y_BANK[k], "Metal2", "Metal3")
        rect("Metal1", x + 0.07, RING - 0.1, x + 0.23, Y_INV_N + 0.2)
        rect("Metal1", x + 0.07, Y_INV_P + 1.8, x + 0.23, Y_INV_TAP + 0.3)
    device("ntap1", VDD_X + 0.5, Y_INV_TAP, rotate=90, w="1u", l=f"{BAND_X[-1] + 1.5 + VDD_X + 0.5:.2f}u")
    rect("NWell", -BAND_X[-1] - 1.8, Y_INV_P - 0.4, VDD_X + 0.8, Y_INV_TAP + 1.3)
    via(VDD_X, Y_INV_TAP + 0.5, "Metal1", "Metal4")


def divider():
    """RD2 to RD4 east of the axis: vdd, vbm, vbl, vss."""
    vbm_low, vdd_high = resistor(9.5, 10.0, 1.0, 8.0)
    vbl_low, vbm_high = resistor(11.5, 10.0, 1.0, 8.0)
    vss_low, vbl_high = resistor(13.5, 4.0, 1.0, 14.2)

    wire("Metal1", [(9.5, vbm_low), (10.5, vbm_low), (10.5, vbm_high), (11.5, vbm_high)], 0.3)
    wire("Metal1", [(11.5, vbl_low), (12.5, vbl_low), (12.5, vbl_high), (13.5, vbl_high)], 0.3)
    wire("Metal1", [(9.5, vdd_high), (9.5, Y_INV_TAP + 0.5), (VDD_X, Y_INV_TAP + 0.5)], 0.3)
    wire("Metal1", [(13.5, vss_low), (13.5, RING - 0.1)], 0.3)
    via(10.5, vbm_low, "Metal1", "Metal2")
    via(12.5, Y_VBL, "Metal1", "Metal2")


def south(ends):
    """Pins and control lines of the south band, and the vertical lines of both varactor columns."""
    wire("Metal3", [(-VCTRL_X, 0.2), (-VCTRL_X, Y_VCTRL)], 0.4)
    via(-VCTRL_X, Y_VCTRL, "Metal2", "Metal3")
    label("Metal3", "vctrl", -VCTRL_X, 0.3)
    wire("Metal4", [(VDD_X, 1.0), (VDD_X, Y_PMOS + 0.9)], 2.0)
    via(VDD_X, Y_VDD, "Metal2", "Metal4")
    label("Metal4", "vdd", VDD_X, 0.3)

    wire("Metal2", [(VCTRL_LINE_X, Y_VCTRL), (-VCTRL_LINE_X, Y_VCTRL)], 0.6)
    for name, y in (("vdd", Y_VDD), ("vbm", Y_VBM), ("vbl", Y_VBL)):
        wire("Metal2", [(BIAS_X[name], y), (-BIAS_X[name], y)], 0.6)
    for side in (1, -1):
        x = side * VCTRL_LINE_X
        via(x, Y_VCTRL, "Metal2", "Metal3")
        wire("Metal3", [(x, Y_VCTRL), (x, ends["vctrl"])], 0.3)
        for name, y in (("vdd", Y_VDD), ("vbm", Y_VBM), ("vbl", Y_VBL)):
            x = side * BIAS_X[name]
            via(x, y, "Metal2", "Metal4")
            wire("Metal4", [(x, y), (x, ends[name])], 0.4)


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

ring()
for flip in (1, -1):
    ends = column()
flip = 1
pairs()
cross_cap()
for k in range(4):
    bank_resistors(k, *switch_row(k))
tail()
inverters()
divider()
south(ends)
layout.write(sys.argv[1])

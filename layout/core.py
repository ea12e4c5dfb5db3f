"""Quantizer core layout"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = f"{PDK}/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, f"{KIT}/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

sys.path.insert(0, str(ROOT / "layout"))
from dac_numbers import read_dac  # noqa: E402

DAC = read_dac((ROOT / "circuits/dac_fast.spice").read_text())

# drawing primitives, in um

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
LAYER = {name: layout.layer(*spec) for name, spec in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "Metal1.label": (8, 25), "Metal3.label": (30, 25)}.items()}
cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    return cells[key]


def place(cell, x, y, rotation=db.DTrans.R0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(bottom, upper, x, y):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1), x, y)
    stack = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    if bottom in stack and upper in stack:
        for layer in stack[stack.index(bottom) + 1:stack.index(upper)]:
            rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# every net's vertical drops: (net, x, y, layer), joined on a horizontal Metal3 track
drops = []

# The comparator's inner nodes and inputs rise to tracks of their own above the row instead,
# VSS shields between the pairs. The two nodes of a pair run side by side over one span and
# swap tracks at the comparator's axis, so that each sees what its mirror image sees.
SHIELDED = [("TAIL",), ("VSS",), ("XN", "XP"), ("VSS",), ("OUTN", "OUTP"), ("VSS",), ("QINP", "QINN"), ("VSS",)]
BALANCED = {net for nets in SHIELDED if nets != ("VSS",) for net in nets}
rises = []

# devices: kind, width, fingers, drain, gate, source

CLOCK = """
n 1 1 CLKN CLK VSS
n 3 1 CK CLKN VSS
n 0.5 1 CKB CK VSS
p 2 1 CLKN CLK VDDA
p 6 2 CK CLKN VDDA
p 1 1 CKB CK VDDA
"""
# The comparator is drawn mirror-symmetric about the middle of its NMOS row, with half of
# its PMOS on either side. A starred device is the mirror image of its partner, with its
# source and drain strips swapped and its gate contact on the left. The input pair is in
# halves, ABBA between shorted dummies, and the tail in two halves at the ends. The
# latch's input inverters sit here too, which keeps the comparator outputs short.
COMPARATOR_LEFT = """
p 1.2 1 SET OUTN VDDA
p 3 1 OUTN OUTP VDDA
p 0.5 1 XN CK VDDA
p 0.5 1 OUTN CK VDDA
"""
COMPARATOR = """
n 1 1 TAIL CK VSS
n 0.6 1 SET OUTN VSS
n 3 1 OUTN OUTP XN
n 1 1 VSS VSS VSS
n 1 1 XN QINP TAIL
n 1 1 XP QINN TAIL
middle 2.4
n* 1 1 XP QINN TAIL
n* 1 1 XN QINP TAIL
n* 1 1 VSS VSS VSS
n* 3 1 OUTP OUTN XP
n* 0.6 1 RESET OUTP VSS
n* 1 1 TAIL CK VSS
"""
COMPARATOR_RIGHT = """
p* 0.5 1 OUTP CK VDDA
p* 0.5 1 XP CK VDDA
p* 3 1 OUTP OUTN VDDA
p* 1.2 1 RESET OUTP VDDA
"""
LATCH = """
n 1.2 1 QI RESET VSS
n 1.2 1 QI QB VSS
n 1.2 1 QB SET VSS
n 1.2 1 QB QI VSS
n 2 1 Q QB VSS
p 2.4 1 LATCH1 RESET VDDA
p 2.4 1 QI QB LATCH1
p 2.4 1 LATCH2 SET VDDA
p 2.4 1 QB QI LATCH2
p 4 1 Q QB VDDA
"""
FLOP = """
n 0.3 1 D CK M1
n 1.2 1 M2 M1 VSS
n 0.3 1 M3 M2 VSS
n 0.3 1 M3 CKB M1
n 1.2 1 M2 CKB S1
n 2.4 1 S2 S1 VSS
n 0.3 1 S3 S2 VSS
n 0.3 1 S3 CK S1
n 4 1 B S1 VSS
n 4 1 BB S2 VSS
p 0.6 1 D CKB M1
p 2.4 1 M2 M1 VDDA
p 0.6 1 M3 M2 VDDA
p 0.6 1 M3 CK M1
p 2.4 1 M2 CK S1
p 4.8 1 S2 S1 VDDA
p 0.6 1 S3 S2 VDDA
p 0.6 1 S3 CKB S1
p 8 2 B S1 VDDA
p 8 2 BB S2 VDDA
"""
BUFFER_N = """
n 0.3 1 BN B VSS
n 1.2 1 BS BN VSS
"""
BUFFER_P = """
p 0.6 1 BN B VDDD
p 2.4 1 BS BN VDDD
"""


def gates():
    """The fast DAC's mode inverter and its NOR (H, L) and NAND (HB, LB) enables."""
    nmos, pmos = ["n 0.3 1 MODEB MODE VSS"], ["p 0.6 1 MODEB MODE VDDA"]
    for line, a, sel in [("H1", "B", "MODEB"), ("L1", "BB", "MODEB"), ("H0", "B", "MODE"), ("L0", "BB", "MODE")]:
        nmos += [f"n 4 1 {line} {a} VSS", f"n 4 1 {line} {sel} VSS"]
        pmos += [f"p 16 4 NOR{line} {sel} VDDA", f"p 16 4 {line} {a} NOR{line}"]
    for line, a, sel in [("HB1", "BB", "MODE"), ("LB1", "B", "MODE"), ("HB0", "BB", "MODEB"), ("LB0", "B", "MODEB")]:
        nmos += [f"n 12 3 {line} {a} NAND{line}", f"n 12 3 NAND{line} {sel} VSS"]
        pmos += [f"p 8 2 {line} {a} VDDA", f"p 8 2 {line} {sel} VDDA"]
    return "\n".join(nmos), "\n".join(pmos)


LEGS = {"XP1": ("H1", "HB1", "L1", "LB1", "FBP"), "XN1": ("L1", "LB1", "H1", "HB1", "FBN"),
        "XP0": ("H0", "HB0", "L0", "LB0", "FBP"), "XN0": ("L0", "LB0", "H0", "HB0", "FBN")}


def switches(leg):
    high, high_bar, low, low_bar, _ = LEGS[leg]
    ref = f"REF{leg}"
    nmos = f"n 40 8 VREFP {high} {ref}\nn 40 8 VREFN {low} {ref}"
    pmos = f"p 50 10 VREFP {high_bar} {ref}\np 50 10 VREFN {low_bar} {ref}"
    trim_n = "\n".join(f"n 2 1 REF{leg} TH{k} PLATE{leg}_{k}" for k in range(1, 8))
    trim_p = "\n".join(f"p 2 1 REF{leg} THB{k} PLATE{leg}_{k}" for k in range(1, 8))
    return nmos + "\n" + trim_n, pmos + "\n" + trim_p


# device row: actives from y = 0, every terminal dropped to the channel below in Metal2

GAP = 0.8


def mos(kind, width, fingers, drain, gate, source, x0, mirrored=False):
    finger = width / fingers
    place(pcell(kind, w=f"{width:g}u", l="0.13u", ng=str(fingers)), x0, 0)
    strips = [x0 + 0.15 + 0.51 * j for j in range(fingers + 1)]
    if mirrored:
        return mirror_mos(finger, drain, gate, source, x0, strips)
    last_source = strips[-1] if fingers % 2 == 0 else strips[-2]
    last_drain = strips[-1] if fingers % 2 else strips[-2]

    # join sources below, drains above
    for j, x in enumerate(strips):
        if j % 2 == 0:
            rect("Metal1", x - 0.08, -0.62, x + 0.08, 0)
        else:
            rect("Metal1", x - 0.08, finger, x + 0.08, finger + 0.62)
    rect("Metal1", strips[0] - 0.08, -0.62, last_source + 0.08, -0.40)
    rect("Metal1", strips[1] - 0.08, finger + 0.40, last_drain + 0.08, finger + 0.62)

    # join the gates above the drain bar, contact right of the first drain
    contact = x0 + 1.17
    for k in range(fingers):
        rect("GatPoly", x0 + 0.34 + 0.51 * k, finger, x0 + 0.47 + 0.51 * k, finger + 1.2)
    rect("GatPoly", x0 + 0.34, finger + 0.9, max(x0 + 0.47 + 0.51 * (fingers - 1), contact + 0.15), finger + 1.2)
    via("GatPoly", "Metal2", contact, finger + 1.05)
    rect("Metal1", contact - 0.15, finger + 0.9, contact + 0.15, finger + 1.2)

    via("Metal1", "Metal2", strips[0], -0.51)
    via("Metal1", "Metal2", strips[1], finger + 0.51)
    for net, x, y in [(source, strips[0], -0.51), (drain, strips[1], finger + 0.51), (gate, contact, finger + 1.05)]:
        (rises if net in BALANCED else drops).append((net, x, y, "Metal2"))
    return x0 + max(0.3 + 0.51 * fingers, 1.32)


def mirror_mos(finger, drain, gate, source, x0, strips):
    """A single-finger device drawn as the mirror image of mos(): source right, drain left, contact left."""
    rect("Metal1", strips[1] - 0.08, -0.62, strips[1] + 0.08, 0)
    rect("Metal1", strips[0] - 0.08, finger, strips[0] + 0.08, finger + 0.62)
    contact = x0 + 0.81 - 1.17
    rect("GatPoly", x0 + 0.34, finger, x0 + 0.47, finger + 1.2)
    rect("GatPoly", contact - 0.15, finger + 0.9, x0 + 0.47, finger + 1.2)
    via("GatPoly", "Metal2", contact, finger + 1.05)
    rect("Metal1", contact - 0.15, finger + 0.9, contact + 0.15, finger + 1.2)
    via("Metal1", "Metal2", strips[1], -0.51)
    via("Metal1", "Metal2", strips[0], finger + 0.51)
    for net, x, y in [(source, strips[1], -0.51), (drain, strips[0], finger + 0.51), (gate, contact, finger + 1.05)]:
        (rises if net in BALANCED else drops).append((net, x, y, "Metal2"))
    return x0 + 0.81


def tie(x, well):
    """A substrate tie, or a well tie inside the buried layer that the deck derives from a wide well."""
    if well is None:
        place(pcell("ptap1", w="0.78u", l="0.78u"), x, 0)
        via("Metal1", "Metal2", x + 0.39, 0.39)
        drops.append(("VSS", x + 0.39, 0.39, "Metal2"))
        return x + 0.78
    place(pcell("ntap1", w="1u", l="1u"), x, 0)
    via("Metal1", "Metal2", x + 0.5, 0.5)
    drops.append((well, x + 0.5, 0.5, "Metal2"))
    return x + 1.0


TIE_EVERY = 28.0


def group(text, x0, well=None, ties_every=TIE_EVERY):
    """A run of devices of one kind, with a tie at each end and between them every ties_every um.
    A line 'middle GAP' leaves GAP um there and takes its centre as the comparator's axis."""
    global AXIS
    start = x0 + (1.5 if well else 0.0)
    shields = well is None and bool(BALANCED & set(text.split()))
    if shields:
        rises.append(("VSS", start + 0.39, 0.39, "Metal2"))
    x, tallest = tie(start, well) + 1.0, 0.0
    last_tie = x
    for line in text.strip().splitlines():
        if line.startswith("middle"):
            gap = float(line.split()[1])
            AXIS = x - GAP + gap / 2
            x += gap - GAP
            continue
        kind, width, fingers, drain, gate, source = line.split()
        width, fingers, mirrored = float(width), int(fingers), kind.endswith("*")
        if x - last_tie > ties_every:
            x = tie(x, well) + 1.0
            last_tie = x
        start_at = x + (0.51 if mirrored else 0.0)
        x = mos("nmos" if kind[0] == "n" else "pmos", width, fingers, drain, gate, source, start_at, mirrored) + GAP
        tallest = max(tallest, width / fingers)
    if shields:
        rises.append(("VSS", x + 0.2 + 0.39, 0.39, "Metal2"))
    x = tie(x + 0.2, well)
    if well is None:
        return x
    rect("NWell", x0, -1.5, x + 1.5, max(tallest + 0.31, 2.6))
    return x + 1.5


AXIS = None


def pair(text, x):
    """The NMOS and then the PMOS of a block."""
    lines = text.strip().splitlines()
    x = group("\n".join(line for line in lines if line[0] == "n"), x) + 1.5
    return group("\n".join(line for line in lines if line[0] == "p"), x, "VDDA") + 2.0


CAPS_Y = 10.0


def floorplan(x):
    """Each leg's switches under its Cff bank next to the resistor taps, then the gates and the logic."""
    for leg in LEGS:
        devices = pair("\n".join(switches(leg)), x)
        x = max(devices, bank(leg, x + 3.0, CAPS_Y) + 1.0)
    gate_n, gate_p = gates()
    x = pair(gate_n + "\n" + gate_p, x)
    logic = x
    x = pair(CLOCK, x)

    # the comparator, symmetric about AXIS
    x = group(COMPARATOR_LEFT, x, "VDDA", 40.0) + 2.0
    x = group(COMPARATOR, x, None, 40.0) + 2.0
    x = group(COMPARATOR_RIGHT, x, "VDDA", 40.0) + 2.0

    for text in (LATCH, FLOP):
        x = pair(text, x)
    x = group(BUFFER_N, x) + 1.5
    x = group(BUFFER_P, x, "VDDD") + 2.0

    # decoupling over the logic, clear of the comparator's own tracks
    right = decoupling(max(logic, x - 88.75 - 11.04 - 6.0), CAPS_Y + 8.0, 88.75, 30.0, "VDDA") + 4.0
    decoupling(right, CAPS_Y + 8.0, 11.04, 30.0, "VDDD")
    return x


# Rfast: one rsil PCell a segment, P and N segments of a mode in alternate rows

ROW = 1.6
SHIFT = 3.0


def resistors(x0, y0):
    """Draw the legs' segments as serpentines. P links are Metal1, N links Metal2, and N rows sit
    SHIFT to the right, so that a link passes the other leg's row over its body, not its head."""
    rows, y = {}, y0
    for mode in "10":
        count = DAC[f"XP{mode}"]["segments"]
        for k in range(count):
            for side in "PN":
                rows.setdefault(f"X{side}{mode}", []).append(y)
                y += ROW
    taps = {}
    for leg, ys in rows.items():
        length, shifted = DAC[leg]["length"], leg[1] == "N"
        x = x0 + (SHIFT if shifted else 0)
        for row in ys:
            place(pcell("rsil", w="0.5u", l=f"{length:g}u"), x, row + 0.5, db.DTrans.R270)
        heads = (x - 0.2, x + length + 0.2)
        for k in range(len(ys) - 1):
            head = heads[(k + 1) % 2]
            if shifted:
                via("Metal1", "Metal2", head, ys[k] + 0.25)
                via("Metal1", "Metal2", head, ys[k + 1] + 0.25)
                rect("Metal2", head - 0.1, ys[k] + 0.25, head + 0.1, ys[k + 1] + 0.25)
            else:
                rect("Metal1", head - 0.13, ys[k] + 0.02, head + 0.13, ys[k + 1] + 0.48)
        # name the nodes between quarters, which the pulse benches probe
        quarter = len(ys) // 4
        for j in (1, 2, 3):
            k = j * quarter - 1
            text = f"xdac/{leg.lower()}/r{j}"
            top.shapes(LAYER["Metal1.label"]).insert(db.DText(text, heads[(k + 1) % 2], ys[k] + 0.25))
        taps[f"REF{leg}"] = [(heads[0], ys[0] + 0.25)]
        taps.setdefault(LEGS[leg][4], []).append((heads[0], ys[-1] + 0.25))
    for index, (net, points) in enumerate(taps.items()):
        column = x0 - 2.0 - 0.8 * index
        for head, y in points:
            rect("Metal1", column, y - 0.13, head, y + 0.13)
            via("Metal1", "Metal4", column, y)
        drops.append((net, column, max(y for _, y in points), "Metal4"))
    return y


# Cff banks: equal cmim units in a snake, bottom plates joined per group in Metal5, top plates in TopMetal1

UNIT_GAP = 2.2
COLUMNS = 11


def bank(leg, x0, y0):
    side, units = DAC[leg]["side"], DAC[leg]["units"]
    pitch = side + UNIT_GAP
    names = [f"REF{leg}"] + [f"PLATE{leg}_{k}" for k in range(1, len(units))]
    order = []
    for k in range(sum(units)):
        row, column = divmod(k, COLUMNS)
        order.append((row, column if row % 2 == 0 else COLUMNS - 1 - column))
    rows = order[-1][0] + 1
    owner = [name for name, count in zip(names, units) for _ in range(count)]
    unit = pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    corner = {}
    for k, (row, column) in enumerate(order):
        x, y = x0 + column * pitch, y0 + (rows - 1 - row) * pitch
        corner[k] = (x, y)
        place(unit, x, y)

    # strap neighbours of one group
    for k in range(1, len(order)):
        if owner[k] != owner[k - 1]:
            continue
        (xa, ya), (xb, yb) = corner[k - 1], corner[k]
        if ya == yb:
            rect("Metal5", min(xa, xb) + side, ya, max(xa, xb), ya + side)
        else:
            rect("Metal5", xa, min(ya, yb) + side, xa + side, max(ya, yb))

    # drop each group from the gap right of one of its units, one gap column each
    used = set()
    for name in names:
        members = [k for k in range(len(order)) if owner[k] == name]
        k = next(k for k in sorted(members, key=lambda k: corner[k][1]) if order[k][1] not in used)
        used.add(order[k][1])
        x, y = corner[k]
        column = x + side + UNIT_GAP / 2
        rect("Metal5", x + side, y + side / 2 - 0.3, column + 0.15, y + side / 2 + 0.3)
        via("Metal4", "Metal5", column, y + side / 2)
        drops.append((name, column, y + side / 2, "Metal4"))

    # join the top plates row by row and down the left edge
    plate = unit.dbbox_per_layer(LAYER["TopMetal1"])
    left = x0 - 3.0
    for row in range(rows):
        y = y0 + row * pitch
        rect("TopMetal1", left, y + plate.bottom, x0 + (COLUMNS - 1) * pitch + plate.right, y + plate.top)
    rect("TopMetal1", left, y0 - 3.2, left + 2.0, y0 + (rows - 1) * pitch + plate.top)
    via("Metal4", "TopMetal1", left + 1.0, y0 - 2.2)
    drops.append((LEGS[leg][4], left + 1.0, y0 - 2.2, "Metal4"))
    return x0 + COLUMNS * pitch


def decoupling(x0, y0, width, height, plus):
    """One cmim with its top plate on plus and its bottom plate on VSS."""
    cap = pcell("cmim", w=f"{width:g}u", l=f"{height:g}u")
    place(cap, x0, y0)
    plate = cap.dbbox_per_layer(LAYER["TopMetal1"])
    rect("TopMetal1", x0 + plate.left, y0 + plate.bottom + 2.0, x0 + plate.left + 2.0, y0 - 3.2)
    via("Metal4", "TopMetal1", x0 + plate.left + 1.0, y0 - 2.2)
    drops.append((plus, x0 + plate.left + 1.0, y0 - 2.2, "Metal4"))
    rect("Metal5", x0 + width - 2.6, y0 - 3.6, x0 + width, y0)
    via("Metal4", "Metal5", x0 + width - 1.3, y0 - 2.8)
    drops.append(("VSS", x0 + width - 1.3, y0 - 2.8, "Metal4"))
    return x0 + width


# channel: one Metal3 track a net below the device row, shared where nets do not overlap

PORTS = ("QINP QINN CLK Q D B BB FBP FBN BS MODE TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 "
         "VREFP VREFN VDDA VDDD VSS").split()
WIDE = {"VDDA": 1.2, "VSS": 1.2, "VREFP": 1.2, "VREFN": 1.2, "VDDD": 0.6}
PITCH = 1.0


def channel(y_top):
    span = {}
    for net, x, _, _ in drops:
        low, high = span.get(net, (x, x))
        span[net] = (min(low, x), max(high, x))
    tracks, place_of, y = [], {}, y_top
    for net in sorted(span, key=lambda n: (n in WIDE, span[n][0])):
        width = WIDE.get(net, 0.3)
        free = next((t for t in tracks if t["width"] >= width and t["end"] + 1.0 < span[net][0]), None) if net not in WIDE else None
        if free is None:
            free = {"y": y - width / 2, "width": width, "end": -1e9}
            tracks.append(free)
            y -= width + PITCH - 0.3
        free["end"] = span[net][1]
        place_of[net] = free["y"]
        low, high = span[net]
        rect("Metal3", low - 0.4, free["y"] - width / 2, high + 0.4, free["y"] + width / 2)
        if net in PORTS:
            top.shapes(LAYER["Metal3.label"]).insert(db.DText(net, low - 0.2, free["y"]))
    for net, x, y_from, layer in drops:
        rail = place_of[net]
        rect(layer, x - 0.1 if layer == "Metal2" else x - 0.15, rail, x + 0.1 if layer == "Metal2" else x + 0.15, y_from)
        via("Metal2" if layer == "Metal2" else "Metal3", "Metal3" if layer == "Metal2" else "Metal4", x, rail)
    return y


def shielded_tracks(y0):
    """The comparator's own tracks above the row. A pair's first net runs low left of the axis
    and high right of it, through a Metal4 bridge, and its second net the other way in Metal3."""
    span = {}
    for net, x, _, _ in rises:
        low, high = span.get(net, (x, x))
        span[net] = (min(low, x), max(high, x))
    everything = (min(low for low, _ in span.values()) - 0.9, max(high for _, high in span.values()) + 0.9)
    rail, y = {}, y0
    for nets in SHIELDED:
        low = min(span[n][0] for n in nets) - 0.4 if nets != ("VSS",) else everything[0]
        high = max(span[n][1] for n in nets) + 0.4 if nets != ("VSS",) else everything[1]
        if len(nets) == 1:
            rect("Metal3", low, y - 0.15, high, y + 0.15)
            rail.setdefault(nets[0], []).append((y, y))
            y += 1.0
            continue
        first, second = nets
        below, above = y, y + 1.0
        rect("Metal3", low, below - 0.15, AXIS - 0.6, below + 0.15)
        rect("Metal3", AXIS + 0.6, above - 0.15, high, above + 0.15)
        via("Metal3", "Metal4", AXIS - 0.6, below)
        via("Metal3", "Metal4", AXIS + 0.6, above)
        rect("Metal4", AXIS - 0.75, below, AXIS - 0.45, above + 0.15)
        rect("Metal4", AXIS - 0.75, above - 0.15, AXIS + 0.6, above + 0.15)
        rect("Metal3", low, above - 0.15, AXIS + 0.15, above + 0.15)
        rect("Metal3", AXIS - 0.15, below - 0.15, AXIS + 0.15, above + 0.15)
        rect("Metal3", AXIS - 0.15, below - 0.15, high, below + 0.15)
        rail[first] = [(below, above)]
        rail[second] = [(above, below)]
        y += 2.0
    for net, x, y_from, _ in rises:
        heights = [left if x < AXIS else right for left, right in rail[net]]
        rect("Metal2", x - 0.1, y_from, x + 0.1, max(heights))
        for height in heights:
            via("Metal2", "Metal3", x, height)
    for net in ("QINP", "QINN"):
        top.shapes(LAYER["Metal3.label"]).insert(db.DText(net, span[net][0], rail[net][0][0]))
    return y


def main():
    floorplan(14.0)
    resistors(14.0, CAPS_Y + 42.0)
    shielded_tracks(4.0)
    bottom = channel(-2.5)
    missing = [net for net in PORTS if not any(net == d[0] for d in drops + rises)]
    if missing:
        raise SystemExit(f"core layout: ports with no wire: {missing}")
    out = ROOT / "build/gds/core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"core layout: {box.width():.1f} x {box.height():.1f} um, {len(drops)} drops, channel to y = {bottom:.1f}, wrote {out}")


if __name__ == "__main__":
    main()

# elk_path layout

import math
import os
import sys
import pya

# sizes
UNIT = {"w": "16u", "l": "1u", "ng": "2"}
KEEP_ALIVE_UNITS = 2
SWITCH_W_UNIT = 1.5
SWITCH_L = "0.13u"
SWITCH_FINGERS_PER_UNIT = 1
SWITCH_UNITS = [1, 2, 4, 8, 8, 8, 8, 8, 8, 8]
MUX_HALF = {"w": "70u", "l": "0.13u", "ng": "7"}

# pitches and gaps (um)
COL_PITCH = 10.2
ROW_PITCH = 3.6
SLOT_PITCH = 0.9
BUS_PITCH = 1.4
PAIR_GAP = 1.0
HALF_GAP = 1.2
SIDE_GAP = 4.0

# wire widths (um)
TRACK_W = 0.5
DRAIN_BUS_W = 1.6
DROP_W = 1.4
TOP_STRAP_W = 0.85
FOOT_STRAP_W = 0.4
LEG_W = 0.8
SOURCE_BUS_H = 6.0
LINE_H = 5.0
PIN_LEG_W = 6.0
NECK_W = 2.0
TAIL_H = 1.0
TRUNK_W = 28.0
TRUNK_GAP = 3.0
PIN_BAR_H = 6.0

# worst DC currents (mA)
UNIT_MA = 4.0 / 63
CELL_MA = [units * UNIT_MA for units in SWITCH_UNITS]
SIDE_MA = 4.13
DUMP_MA = 4.25
VSS_MA = 4.4
HALF_MA = SIDE_MA / 2
VSS_UNIT_MA = VSS_MA / (63 + 2 * KEEP_ALIVE_UNITS)

# drop budgets (mV)
# The drain wiring and the vss rise come off the source margin, np and nn off the
# switch margin (112 mV), and the mux drains off the mux margin (344 mV).
VSS_RISE_MV = 1.0
VSS_SPREAD_MV = 0.5
BUDGET_MV = {"drain": 7.0, "np": 8.0, "nn": 8.0, "outp": 8.0, "outn": 8.0, "vdd": 8.0}
RISER_MATCH_OHM = 0.2
SHARE_LIMIT = 0.5

# kit figures
# SG13G2 Process Specification, Rev. 1.2: section 2.15 "Maximum Current Densities" (11 years
# at 105 C) for the limits, and the largest values of section 2.13 "Resistances, Line Width
# Deltas, Temperature Coefficients" (its snake rows, above the wide-line rows) and section
# 2.14 "Contact & Via Resistances".
METAL_NAME = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
CUT_NAME = {0: "contact", 1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1"}
LIMIT_MA_PER_UM = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, 6: 15.0}
NARROW_LIMIT = {1: (0.36, 0.36), 2: (0.3, 0.6), 3: (0.3, 0.6), 4: (0.3, 0.6), 5: (0.3, 0.6)}
CUT_LIMIT_MA = {0: 0.3, 1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.4}
SHEET_OHM = {1: 0.145, 2: 0.110, 3: 0.110, 4: 0.110, 5: 0.110, 6: 0.022}
CUT_OHM = {0: 22.0, 1: 20.0, 2: 20.0, 3: 20.0, 4: 20.0, 5: 4.0}

OUT_GDS = os.environ.get("GDS", "build/layout/elk_path.gds")
OUT_PNG = os.environ.get("PNG", "doc/elk_path_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}


def fail(message):
    print(f"elk_path: {message}", file=sys.stderr)
    sys.exit(1)


# Name the cause when the kit's PCell library is missing
# It loads only with KLAYOUT_PATH set to the kit's klayout folder, and it writes its
# preprocessed module into TMPDIR under a fixed name, so a second KLayout run sharing
# that folder can delete the file under this one.
if pya.Library.library_by_name("SG13_dev") is None:
    if not os.environ.get("KLAYOUT_PATH"):
        fail("library SG13_dev not found: KLAYOUT_PATH is not set")
    fail("library SG13_dev not found: the kit's PCell library did not load from KLAYOUT_PATH; "
         f"if another KLayout run shares TMPDIR ({os.environ.get('TMPDIR', '/tmp')}), its "
         "preprocessed module may have been removed, so give every run its own TMPDIR")

# A GDS left from an earlier run must not outlive a drawing that fails its table.
if os.path.exists(OUT_GDS):
    os.remove(OUT_GDS)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("elk_path")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def metal(level, x1, y1, x2, y2):
    rect((METAL[level], 0), x1, y1, x2, y2)


def vline(level, x, y1, y2, width=0.3):
    metal(level, x - width / 2, y1, x + width / 2, y2)


def hline(level, y, x1, x2, width=0.4):
    metal(level, x1, y - width / 2, x2, y + width / 2)


# current table: each entry holds like elements, and its row reports the worst of them
table = {}


def part(name, key, current, nets=(), spread=None, path=None):
    """One element of a table entry; elements of one path (a drain net) add up along it."""
    entry = table.setdefault(name, {"nets": nets, "spread": spread, "items": {}})
    return entry["items"].setdefault(key, {"current": current, "wires": [], "cuts": [], "segments": [], "factor": 1.0, "path": path})


def wire(level, x1, y1, x2, y2, into=None, along="y", length=None):
    """Metal box; into an entry it counts as one parallel piece, its width across the current."""
    metal(level, x1, y1, x2, y2)
    if into is not None:
        width, run = (abs(x2 - x1), abs(y2 - y1)) if along == "y" else (abs(y2 - y1), abs(x2 - x1))
        into["wires"].append((level, width, run if length is None else length))


def cuts(level, x1, y1, x2, y2, into=None):
    """Fills a box with cuts of one via level, centred, and returns their count.

    The box is where the cuts may lie; the metals around it are drawn by the caller.
    """
    size, space = (0.42, 0.42) if level == 5 else (0.19, 0.22)
    wide_space = space if level == 5 else 0.29
    width, height = x2 - x1, y2 - y1
    count = lambda span, pitch: max(0, int((span - size) / pitch + 1e-6) + 1) if span >= size else 0
    pitch_x = pitch_y = size + space
    nx, ny = count(width, pitch_x), count(height, pitch_y)
    # V1.b1 and Vn.b1: arrays of more than three rows and columns need the wider space one way.
    if nx > 3 and ny > 3:
        pitch_x = size + wide_space
        nx = count(width, pitch_x)
    start_x = math.floor((x1 + (width - (nx - 1) * pitch_x) / 2) / 0.005) * 0.005
    start_y = math.floor((y1 + (height - (ny - 1) * pitch_y) / 2) / 0.005) * 0.005
    for column in range(nx):
        for row in range(ny):
            x, y = start_x + column * pitch_x, start_y + row * pitch_y
            rect((VIA[level], 0), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    if into is not None:
        into["cuts"].append((level, nx * ny))
    return nx * ny


def via(level, x, y, into=None):
    x, y = snap(x), snap(y)
    rect((VIA[level], 0), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for each in (level, level + 1):
        metal(each, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    if into is not None:
        into["cuts"].append((level, 1))


def stack(x, y, low, high):
    """Vias from Metal low to Metal high; the pads between are grown to the minimum area."""
    for level in range(low, high):
        via(level, x, y)
    for level in range(low + 1, high):
        metal(level, x - 0.26, y - 0.145, x + 0.26, y + 0.145)


def contact(x, y):
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(level, text, x, y, pin=None):
    top.shapes(layout.layer(METAL[level], 25)).insert(pya.DText(text, snap(x), snap(y)))
    if pin:
        rect((METAL[level], 2), *pin)


def ptap(x1, y1, x2, y2):
    """Substrate tie to vss: Activ in pSD, one row of contacts, Metal1 over it."""
    rect(ACTIV, x1, y1, x2, y2)
    rect(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    metal(1, x1, y1, x2, y2)
    along_x = x2 - x1 > y2 - y1
    length = (x2 - x1) if along_x else (y2 - y1)
    count = int((length - 0.14 + 0.18) / 0.34)
    start = ((x1 if along_x else y1) + (length - count * 0.34 + 0.18) / 2) + 0.08
    for index in range(count):
        position = start + index * 0.34
        contact(position, (y1 + y2) / 2) if along_x else contact((x1 + x2) / 2, position)


def device(params):
    """PCell, and its geometry in its own frame: Activ box, Metal1 stripes, gate fingers sorted by x, contacts a stripe."""
    cell = layout.create_cell("nmos", "SG13_dev", params)
    boxes = lambda layer: sorted((shape.dbox for shape in cell.shapes(layout.layer(*layer)).each() if shape.is_box()), key=lambda box: box.left)
    activ = max(boxes(ACTIV), key=lambda box: box.area())
    stripes = boxes((8, 0))
    contacts = sum(1 for box in boxes(CONT) if stripes[0].left <= box.center().x <= stripes[0].right)
    return cell, activ, stripes, boxes(POLY), contacts


def collect(points, sink_low, sink_high):
    """Segments (length, current) from the worst point of a line that gathers currents at points into a span."""
    worst, worst_drop = [], -1.0
    for side in (-1, 1):
        outside = sorted(((x, current) for x, current in points if (x < sink_low if side < 0 else x > sink_high)), reverse=side > 0)
        segments, carried = [], 0.0
        for index, (x, current) in enumerate(outside):
            carried += current
            following = outside[index + 1][0] if index + 1 < len(outside) else (sink_low if side < 0 else sink_high)
            segments.append((abs(following - x), carried))
        drop = sum(length * current for length, current in segments)
        if drop > worst_drop:
            worst, worst_drop = segments, drop
    return worst


# source array
# Row 0 and row 9 and columns 0 and 9 are the dummy ring; each thermometer cell
# fills the column pair (c, 9 - c) at rows 1, 4, 5, 8 or 2, 3, 6, 7.
print("elk_path: source array")
unit, unit_activ, unit_stripes, unit_polys, unit_contacts = device(UNIT)
UNIT_LEN, UNIT_H = unit_activ.height(), unit_activ.width()
cells = {}
for column, (outer, inner) in zip((1, 2, 3), ((3, 4), (5, 6), (7, 8))):
    for row in (1, 4, 5, 8):
        cells[(row, column)] = cells[(row, 9 - column)] = outer
    for row in (2, 3, 6, 7):
        cells[(row, column)] = cells[(row, 9 - column)] = inner
for row in (1, 2, 7, 8):
    cells[(row, 4)] = cells[(row, 5)] = 9
for row in (3, 6):
    cells[(row, 4)] = cells[(row, 5)] = 2
cells[(4, 4)] = cells[(5, 5)] = 1
cells[(5, 4)] = 0
keep_alive = {(0, 5 - index - 1): "np" for index in range(KEEP_ALIVE_UNITS)}
keep_alive.update({(0, 5 + index): "nn" for index in range(KEEP_ALIVE_UNITS)})
assert len(cells) == 63 and sorted(cells.values()).count(9) == 8

x0 = lambda column: column * COL_PITCH
y0 = lambda row: row * ROW_PITCH
slot_x = lambda column, slot: x0(column) + 0.4 + slot * SLOT_PITCH
array_top = y0(9) + UNIT_H
stripe_y = [y0(0) + (stripe.left + stripe.right) / 2 for stripe in unit_stripes]
poly_y = [(y0(0) + poly.left, y0(0) + poly.right) for poly in unit_polys]
column_units = [sum(1 for row in range(10) if (row, column) in cells or (row, column) in keep_alive) for column in range(10)]

# Tracks of one cell sit side by side over each column, so that neighbouring
# tracks mostly belong to the same net; slot 4 is kept for a keep-alive source.
slots = {}
for column in range(1, 9):
    units = sorted((cells[(row, column)], row) for row in range(1, 9) if (row, column) in cells)
    for (cell, row), slot in zip(units, [0, 1, 2, 3, 5, 6, 7, 8]):
        slots[(row, column)] = slot
tracks = []
for row in range(10):
    for column in range(10):
        net = cells.get((row, column)) if 0 < row < 9 and 0 < column < 9 else None
        net = f"drain{net}" if net is not None else keep_alive.get((row, column))
        left, bottom = x0(column), y0(row)
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(pya.DTrans.R90, left + UNIT_LEN, bottom)))
        drain_y, (poly_low, poly_high) = bottom + stripe_y[1] - y0(0), (poly_y[0][0] - y0(0) + bottom, poly_y[-1][1] - y0(0) + bottom)

        # sources to the vss line
        if net is not None:
            stub = part("unit source stubs", (row, column), VSS_UNIT_MA, ("vss",))
            part("unit source contacts", (row, column), VSS_UNIT_MA, ("vss",))["cuts"].append((0, 2 * unit_contacts))
        if net is not None:
            inner = part("unit source stripes (Metal1, in the device)", (row, column), VSS_UNIT_MA, ("vss",))
            inner["wires"] += [(1, unit_stripes[0].width(), UNIT_LEN)] * 2
            inner["factor"] = 0.5
        for stripe in (stripe_y[0], stripe_y[-1]):
            y = bottom + stripe - y0(0)
            wire(1, left + UNIT_LEN - 0.1, y - 0.08, left + UNIT_LEN + 0.3, y + 0.08, stub if net else None, along="x")

        if net is None:
            # tie the dummy's gate and drain to vss on the right
            rect(POLY, left + UNIT_LEN + 0.18, poly_low, left + UNIT_LEN + 0.55, poly_high)
            for y in (poly_low + 0.5, (poly_low + poly_high) / 2, poly_high - 0.5):
                contact(left + UNIT_LEN + 0.365, y)
            metal(1, left + UNIT_LEN - 0.1, drain_y - 0.08, left + UNIT_LEN + 0.3, drain_y + 0.08)
            continue

        # gate to the vbn line on the left
        rect(POLY, left - 0.55, poly_low, left - 0.18, poly_high)
        for y in (poly_low + 0.5, (poly_low + poly_high) / 2, poly_high - 0.5):
            contact(left - 0.365, y)

        # drain up to its own strap on Metal2
        part("unit drain contacts", (row, column), UNIT_MA, ("drain",), path=net)["cuts"].append((0, unit_contacts))
        strap = part("unit drain strap (Metal2)", (row, column), UNIT_MA, ("drain",), path=net)
        wire(2, left + 0.05, drain_y - 0.15, left + UNIT_LEN - 0.05, drain_y + 0.15, strap, along="x")
        strap["factor"] = 0.5
        for index in range(8):
            via(1, left + 0.5 + index * (UNIT_LEN - 1.0) / 7, drain_y, part("unit drain Via1", (row, column), UNIT_MA, ("drain",), path=net))
        slot = slots.get((row, column), 4)
        tracks.append((net, slot_x(column, slot), drain_y, column))

# vss mesh: every column's line on Metal1 to Metal5 with via arrays along it, TopMetal1 over the array
print("elk_path: gate and source meshes")
VSS_LOW, VSS_HIGH = -1.3, -0.7
VBN_LOW, VBN_HIGH = -2.3, -1.7
MESH_LOW, MESH_HIGH = VSS_LOW, array_top - VSS_LOW
TOP_BANDS = [(MESH_LOW, 16.8), (18.5, MESH_HIGH)]
column_ma = [units * VSS_UNIT_MA for units in column_units]
vss_strips = []
for column in range(10):
    left = x0(column)
    strip_low, strip_high = left + UNIT_LEN + 0.23, left + UNIT_LEN + 1.35
    vss_strips.append((strip_low, strip_high))
    line = part("vss column line (Metal1 to Metal5)", column, column_ma[column], ("vss",), spread="full")
    # Both ends are strapped, so the worst unit sits mid-column.
    line["factor"] = 1 / 8
    for level in range(1, 6):
        wire(level, strip_low, MESH_LOW, strip_high, MESH_HIGH, line)
    for level in range(1, 5):
        cuts(level, strip_low + 0.05, MESH_LOW + 0.05, strip_high - 0.05, MESH_HIGH - 0.05,
             part(f"vss column {CUT_NAME[level]}", column, column_ma[column], ("vss",), spread="range"))
    centre = (strip_low + strip_high) / 2
    for low, high in TOP_BANDS:
        cuts(5, centre - 0.22, low + 0.42, centre + 0.22, high - 0.42,
             part("vss column TopVia1", column, column_ma[column], ("vss",), spread="range"))
    ptap(left + UNIT_LEN + 0.85, y0(0), left + UNIT_LEN + 1.2, array_top)
    if 1 <= column <= 8 or any(key[1] == column for key in keep_alive):
        metal(1, left - 0.5, VBN_LOW, left - 0.235, array_top - VBN_LOW)
        for y in ((VBN_LOW + VBN_HIGH) / 2, array_top - (VBN_LOW + VBN_HIGH) / 2):
            via(1, left - 0.3675, y)

# straps at both ends of the array; Metal3 stays off the bottom one, which the drain tracks cross
for level in (2, 4, 5):
    metal(level, vss_strips[0][0], VSS_LOW, vss_strips[-1][1], VSS_HIGH)
for level in (2, 3, 4, 5):
    metal(level, vss_strips[0][0], array_top - VSS_HIGH, vss_strips[-1][1], array_top - VSS_LOW)

# switch pairs, one under each column gap
print("elk_path: switch row")
BUS_TOP = VBN_LOW - 1.0
bus_y = {f"drain{cell}": BUS_TOP - DRAIN_BUS_W / 2 - cell * BUS_PITCH for cell in range(10)}

# Neighbouring drain buses alternate between Metal2 and Metal4, which keeps the
# coupling between cells low while each bus is wider than the pitch.
bus_level = {f"drain{cell}": 2 if cell % 2 == 0 else 4 for cell in range(10)}
switch_top = BUS_TOP - 10 * BUS_PITCH - 2.0
pairs = []
for cell, units in enumerate(SWITCH_UNITS):
    ng = units * SWITCH_FINGERS_PER_UNIT
    pcell, activ, stripes, polys, contacts = device({"w": f"{units * SWITCH_W_UNIT:g}u", "l": SWITCH_L, "ng": str(ng)})
    pairs.append((cell, pcell, activ, stripes, polys, contacts))
finger = pairs[0][2].height()
switch_y = switch_top - finger
assert finger >= TOP_STRAP_W + FOOT_STRAP_W + 0.25, "switch finger too short for its two straps"

# The source strap takes two cuts a stripe inside the finger. The drain strap keeps to
# 0.4 um of it and runs 0.8 um below, where the drain stripes reach down for their second cut.
TOP_STRAP = switch_top - TOP_STRAP_W / 2
FOOT_TOP, FOOT_LOW = switch_y + FOOT_STRAP_W, switch_y - 0.8
NP_TOP = FOOT_LOW - 0.7
NP_BOTTOM = NP_TOP - SOURCE_BUS_H
NN_TOP = NP_BOTTOM - 1.0
NN_BOTTOM = NN_TOP - SOURCE_BUS_H
RISER_TOP = {"np": NP_TOP - 2.8, "nn": NN_TOP - 2.8}
RISER_VIA_LOW = {"np": NP_BOTTOM + 0.1, "nn": NN_BOTTOM + 0.1}
gap_x = lambda cell: x0(cell) + UNIT_LEN + 1.1

bus_points = {"np": [], "nn": []}
riser_obstacles = []
gate_lines = []
for cell, pcell, activ, stripes, polys, contacts in pairs:
    centre = gap_x(cell)
    width = activ.width()
    assert 2 * width + PAIR_GAP < COL_PITCH - 0.4, "switch pair wider than a column"
    pair_left, pair_right = centre - PAIR_GAP / 2 - width, centre + PAIR_GAP / 2 + width
    current = CELL_MA[cell]
    inner = 2 if len(stripes) > 2 else 1
    for side, left in (("p", centre - PAIR_GAP / 2 - width), ("n", centre + PAIR_GAP / 2)):
        top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(left - activ.left, switch_y - activ.bottom)))
        xs = [left + (stripe.left + stripe.right) / 2 - activ.left for stripe in stripes]
        net = "np" if side == "p" else "nn"

        # gate bar on top
        rect(POLY, left, switch_top + 0.18, left + max(width, 0.8), switch_top + 0.55)
        metal(1, left + 0.1, switch_top + 0.235, left + max(width, 0.6) - 0.1, switch_top + 0.495)
        for poly in polys:
            contact(left + (poly.left + poly.right) / 2 - activ.left, switch_top + 0.365)
        gate_x = left + width / 2
        stack(gate_x, switch_top + 0.365, 1, 5)
        gate_lines.append((f"x{side}{cell}", gate_x))

        # sources up to the pair's strap, drains down to the strap at the foot
        stripe_ma = current / max(1, len(stripes) - 1) * inner
        part("switch source contacts", (cell, side), stripe_ma, ("drain",), path=f"drain{cell}")["cuts"].append((0, contacts))
        part(f"switch drain contacts, {net}", (cell, side), stripe_ma, (net,))["cuts"].append((0, contacts))
        for index, x in enumerate(xs):
            if index % 2 == 0:
                metal(1, x - 0.145, switch_top - 0.75, x + 0.145, switch_top)
                cuts(1, x - 0.1, switch_top - 0.7, x + 0.1, switch_top - 0.05, part("switch source Via1", (cell, side), current, ("drain",), path=f"drain{cell}"))
            else:
                metal(1, x - 0.145, switch_y - 0.7, x + 0.145, FOOT_TOP)
                cuts(1, x - 0.1, switch_y - 0.65, x + 0.1, FOOT_TOP - 0.05, part(f"switch drain Via1, {net}", (cell, side), current, (net,)))
        foot_width = max(width, 1.3)
        foot_left, foot_right = (left + width - foot_width, left + width) if side == "p" else (left, left + foot_width)
        foot = part(f"switch drain strap (Metal2), {net}", (cell, side), current, (net,))
        wire(2, foot_left, FOOT_LOW, foot_right, FOOT_TOP, foot, along="x")
        foot["factor"] = 0.5
        if side == "p":
            # straight down to np on Metal2
            leg_x = (foot_left + foot_right) / 2
            wire(2, leg_x - LEG_W / 2, NP_TOP - 0.5, leg_x + LEG_W / 2, FOOT_LOW, part("switch leg (Metal2), np", cell, current, ("np",)))
            bus_points["np"].append((leg_x, current))
        else:
            # over np on Metal3, with via arrays at the strap and in nn
            landing_left, landing_right = foot_left + 0.1, foot_right - 0.4
            metal(3, landing_left, FOOT_LOW, landing_right, FOOT_TOP)
            cuts(2, landing_left + 0.05, FOOT_LOW + 0.05, landing_right - 0.05, FOOT_TOP - 0.05,
                 part("switch leg Via2 at the strap, nn", cell, current, ("nn",)))
            leg_x = (landing_left + landing_right) / 2
            wire(3, leg_x - LEG_W / 2, NN_TOP - 1.3, leg_x + LEG_W / 2, FOOT_LOW, part("switch leg (Metal3), nn", cell, current, ("nn",)))
            metal(3, leg_x - 0.8, NN_TOP - 2.4, leg_x + 0.8, NN_TOP - 0.2)
            cuts(2, leg_x - 0.75, NN_TOP - 2.35, leg_x + 0.75, NN_TOP - 0.25, part("switch leg Via2 in the bus, nn", cell, current, ("nn",)))
            riser_obstacles.append((leg_x - 1.1, leg_x + 1.1))
            bus_points["nn"].append((leg_x, current))

    # source strap across the pair, and the drop from the cell's bus landing on all of it
    strap = part("switch source strap (Metal2)", cell, current, ("drain",), path=f"drain{cell}")
    wire(2, pair_left, switch_top - TOP_STRAP_W, pair_right, switch_top, strap, along="x", length=PAIR_GAP / 2 + width / 2)
    landing_left, landing_right = pair_left + 0.3, pair_right - 0.3
    metal(3, landing_left, switch_top - TOP_STRAP_W, landing_right, switch_top)
    cuts(2, landing_left + 0.05, switch_top - TOP_STRAP_W + 0.05, landing_right - 0.05, switch_top - 0.05,
         part("drain drop Via2 at the strap", cell, current, ("drain",), path=f"drain{cell}"))
    net = f"drain{cell}"
    # The smallest pair's gate stacks sit close to the drop, which narrows it there.
    drop_w = min(DROP_W, math.floor(2 * (PAIR_GAP / 2 + width / 2 - 0.26 - 0.22) / 0.01) * 0.01)
    wire(3, centre - drop_w / 2, switch_top - TOP_STRAP_W, centre + drop_w / 2, bus_y[net],
         part("drain drop (Metal3)", cell, current, ("drain",), path=f"drain{cell}"), length=bus_y[net] - TOP_STRAP)
    metal(3, centre - 1.0, bus_y[net] - DRAIN_BUS_W / 2, centre + 1.0, bus_y[net] + DRAIN_BUS_W / 2)
    cuts(min(bus_level[net], 3), centre - 0.95, bus_y[net] - DRAIN_BUS_W / 2 + 0.05, centre + 0.95, bus_y[net] + DRAIN_BUS_W / 2 - 0.05,
         part("drain drop Via2 or Via3 in the bus", cell, current, ("drain",), path=f"drain{cell}"))

switch_left = gap_x(0) - PAIR_GAP / 2 - pairs[0][2].width()
switch_right = gap_x(9) + PAIR_GAP / 2 + pairs[9][2].width()
cell_left, cell_right = min(switch_left, x0(0)) - 3.0, max(switch_right, x0(9) + COL_PITCH) + 4.5
ptap(switch_left - 0.5, switch_top + 1.2, cell_right - 0.3, switch_top + 1.55)

# drain tracks straight down the columns, with a via array at each end
print("elk_path: drain tracks")
landing_y = {"np": NP_TOP - DRAIN_BUS_W / 2 - 0.05, "nn": NN_TOP - DRAIN_BUS_W / 2 - 0.05}
drain_points = {net: [] for net in bus_y}
for net, x, drain_y, column in tracks:
    end = bus_y.get(net, landing_y.get(net))
    key = (net, x, drain_y)
    metal(3, x - 0.355, drain_y - 0.2, x + 0.355, drain_y + 0.2)
    cuts(2, x - 0.305, drain_y - 0.1, x + 0.305, drain_y + 0.1, part("unit track Via2 at the unit", key, UNIT_MA, ("drain",), path=net))
    wire(3, x - TRACK_W / 2, end - DRAIN_BUS_W / 2, x + TRACK_W / 2, drain_y + 0.2,
         part("unit track (Metal3)", key, UNIT_MA, ("drain",), path=net), length=drain_y - end)
    cuts(min(bus_level.get(net, 2), 3), x - TRACK_W / 2 + 0.05, end - DRAIN_BUS_W / 2 + 0.05, x + TRACK_W / 2 - 0.05, end + DRAIN_BUS_W / 2 - 0.05,
         part("unit track Via2 or Via3 in the bus", key, UNIT_MA, ("drain",), path=net))
    if net in bus_points:
        bus_points[net].append((x, UNIT_MA))
    else:
        drain_points[net].append((x, UNIT_MA))
for cell, (net, y) in enumerate(bus_y.items()):
    xs = [x for x, _ in drain_points[net]] + [gap_x(cell)]
    hline(bus_level[net], y, min(xs) - 1.05, max(xs) + 1.05, width=DRAIN_BUS_W)
    label(bus_level[net], net, min(xs), y)
    bus = part("drain bus (Metal2 or Metal4)", cell, CELL_MA[cell], ("drain",), path=net)
    bus["segments"] = [((bus_level[net],), DRAIN_BUS_W, length, current) for length, current in collect(drain_points[net], gap_x(cell) - 1.0, gap_x(cell) + 1.0)]

# mux, CABBAC on each side, gates at the foot
# C is the off copy of the pass device, with its drain on the opposite output.
print("elk_path: mux")
half, half_activ, half_stripes, half_polys, half_contacts = device(MUX_HALF)
HALF_W, HALF_H = half_activ.width(), half_activ.height()
ORDER = "CABBAC"
side_width = len(ORDER) * HALF_W + (len(ORDER) - 1) * HALF_GAP
mux_width = 2 * side_width + SIDE_GAP
mux_left = (x0(0) + x0(9) + UNIT_LEN) / 2 - mux_width / 2
PLATE_TOP = NN_BOTTOM - 1.0
mux_top = PLATE_TOP - 2.5
mux_y = mux_top - HALF_H

# Bands across the fingers alternate source (s) and drain (d), so no stripe carries
# more than the stretch up to its nearest band of its own.
BANDS = [("s", 0.0, 1.0), ("d", 1.7, 2.7), ("s", 3.4, 4.4), ("d", 5.1, 6.1), ("s", 6.8, 7.8), ("d", 8.5, 9.5)]
band_box = lambda low, high: (mux_top - high, mux_top - low)
LINE_TOP = mux_y - 1.5
line_box = {net: (LINE_TOP - index * (LINE_H + 0.8) - LINE_H, LINE_TOP - index * (LINE_H + 0.8)) for index, net in enumerate(("outp", "outn", "vdd"))}
L_GP, L_GD, L_VSS = (line_box["vdd"][0] - 1.0 - step * 0.8 for step in range(3))
ptap(mux_left - 1.0, mux_top + 0.6, cell_right - 0.3, mux_top + 0.95)


def stretch(kind):
    """Longest run of a stripe from an end or a gap to its nearest band of its own kind (um)."""
    own = [(low, high) for band, low, high in BANDS if band == kind]
    edges = [0.0] + [value for low, high in own for value in (low, high)] + [HALF_H]
    runs = [edges[1] - edges[0], edges[-1] - edges[-2]] + [(edges[index + 1] - edges[index]) / 2 for index in range(2, len(edges) - 2, 2)]
    return max(runs)


mux_stubs = {"outp": [], "outn": [], "vdd": [], "gp": [], "gd": [], "vss": []}

line_points = {"outp": [], "outn": [], "vdd": []}
fingers = len(half_stripes) - 1
stripe_ma = HALF_MA / fingers * 2
for side, (net, out, other) in enumerate((("np", "outp", "outn"), ("nn", "outn", "outp"))):
    side_left = mux_left + side * (side_width + SIDE_GAP)
    side_right = side_left + side_width
    gates = {"A": "gp", "B": "gd", "C": "vss"}
    drains = {"A": out, "B": "vdd", "C": other}
    halves = []
    for index, kind in enumerate(ORDER):
        left = side_left + index * (HALF_W + HALF_GAP)
        halves.append((left, kind))
        # the second half of the order is mirrored, so both ends of each side match
        mirrored = index >= len(ORDER) // 2
        if mirrored:
            place = pya.DTrans(pya.DTrans.M90, left + half_activ.right, mux_y - half_activ.bottom)
            local = lambda x: left + half_activ.right - x
        else:
            place = pya.DTrans(left - half_activ.left, mux_y - half_activ.bottom)
            local = lambda x: left + x - half_activ.left
        top.insert(pya.DCellInstArray(half.cell_index(), place))
        xs = [local((stripe.left + stripe.right) / 2) for stripe in half_stripes]
        drain = drains[kind]
        carries = kind != "C"
        key = (side, index)

        # gate bar at the foot
        rect(POLY, left, mux_y - 0.55, left + HALF_W, mux_y - 0.18)
        metal(1, left + 0.1, mux_y - 0.495, left + HALF_W - 0.1, mux_y - 0.235)
        for poly in half_polys:
            contact(local((poly.left + poly.right) / 2), mux_y - 0.365)
        gate_x = left + (HALF_W - 0.6 if mirrored else 0.6)
        via(1, gate_x, mux_y - 0.365)
        gate_level = {"gp": L_GP, "gd": L_GD, "vss": L_VSS}[gates[kind]]
        vline(2, gate_x, gate_level - 0.2, mux_y - 0.365)
        via(2, gate_x, gate_level)
        mux_stubs[gates[kind]].append(gate_x)

        # every stripe under Metal1 along its length, cut into its own bands
        for number, x in enumerate(xs):
            kind_of_stripe = "s" if number % 2 == 0 else "d"
            if carries:
                name = "mux source" if kind_of_stripe == "s" else "mux drain"
                nets = ("np", "nn") if kind_of_stripe == "s" else ("outp", "outn", "vdd")
                run = part(f"{name} stripe (Metal1)", (key, number), stripe_ma * stretch(kind_of_stripe) / HALF_H, nets)
                run["wires"].append((1, half_stripes[0].width(), stretch(kind_of_stripe)))
                run["factor"] = 0.5
                part(f"{name} contacts", (key, number), stripe_ma, nets)["cuts"].append((0, half_contacts))
            for band, low, high in BANDS:
                if band == kind_of_stripe:
                    band_low, band_high = band_box(low, high)
                    metal(1, x - 0.145, band_low, x + 0.145, band_high)
                    target = None
                    if carries:
                        target = part("mux source Via1" if band == "s" else "mux drain Via1", key, HALF_MA, ("np", "nn") if band == "s" else ("outp", "outn", "vdd"))
                    cuts(1, x - 0.1, band_low + 0.05, x + 0.1, band_high - 0.05, target)

        # drain bands of this half, up into its leg on Metal3 and down to its line on Metal4
        leg = part("mux drain leg (Metal3)", key, HALF_MA, ("outp", "outn", "vdd")) if carries else None
        for band, low, high in BANDS:
            if band == "d":
                band_low, band_high = band_box(low, high)
                metal(2, left, band_low, left + HALF_W, band_high)
                cuts(2, left + 0.15, band_low + 0.05, left + HALF_W - 0.15, band_high - 0.05,
                     part("mux drain Via2", key, HALF_MA, ("outp", "outn", "vdd")) if carries else None)
        leg_top = band_box(*BANDS[1][1:])[1]
        line_low, line_high = line_box[drain]
        if not carries:
            line_low = line_high - TAIL_H
        wire(3, left + 0.1, line_low, left + HALF_W - 0.1, leg_top, leg, length=leg_top - (line_low + line_high) / 2)
        cuts(3, left + 0.15, line_low + 0.05, left + HALF_W - 0.15, line_high - 0.05,
             part("mux drain Via3", key, HALF_MA, ("outp", "outn", "vdd")) if carries else None)
        mux_stubs[drain].append(left + HALF_W / 2)
        line_points[drain].append((left + HALF_W / 2, side, kind))

    # source ladder: bands continuous across the side, rungs in every gap and at both ends,
    # and a plate on top where the riser lands
    rungs = [(side_left - 1.0, side_left - 0.25)] + [(left + HALF_W + 0.25, left + HALF_W + HALF_GAP - 0.25) for left, _ in halves[:-1]] + [(side_right + 0.25, side_right + 1.0)]
    for band, low, high in BANDS:
        if band == "s":
            band_low, band_high = band_box(low, high)
            metal(2, side_left - 1.0, band_low, side_right + 1.0, band_high)
    for low, high in rungs:
        metal(2, low, band_box(*BANDS[4][1:])[0], high, mux_top)
    metal(2, side_left - 1.0, mux_top, side_right + 1.0, PLATE_TOP)

    # riser from the side's bus to its plate, in the gaps between nn's legs
    if side == 0:
        free, start = [], side_left
        for low, high in sorted(riser_obstacles) + [(side_right, side_right)]:
            if low - start >= 1.0:
                free.append((start - side_left, min(low, side_right) - side_left))
            start = max(start, high)
        riser_fingers = [(low, high) for low, high in free if high > low]
    for name, cut_box in (("at the bus", (RISER_VIA_LOW[net], RISER_TOP[net] - 0.05)), ("at the mux", (mux_top + 0.05, PLATE_TOP - 0.05))):
        for low, high in riser_fingers:
            cuts(2, side_left + low + 0.05, cut_box[0], side_left + high - 0.05, cut_box[1], part(f"riser Via2 {name}", net, SIDE_MA, ("np", "nn"), path=net))
    # np's riser crosses nn's bus, where each finger narrows to a neck to keep np off nn.
    necks = []
    for low, high in riser_fingers:
        x1, x2 = side_left + low, side_left + high
        neck = min(high - low, NECK_W) if net == "np" else high - low
        necks.append(neck)
        metal(3, x1, mux_top, x2, PLATE_TOP)
        metal(3, x1, RISER_VIA_LOW[net], x2, RISER_TOP[net])
        metal(3, (x1 + x2) / 2 - neck / 2, PLATE_TOP, (x1 + x2) / 2 + neck / 2, RISER_VIA_LOW[net])
    full = sum(high - low for low, high in riser_fingers)
    ends = (RISER_TOP[net] - RISER_VIA_LOW[net]) / 2 + (PLATE_TOP - mux_top) / 2
    part("riser (Metal3)", net, SIDE_MA, ("np", "nn"), path=net)["segments"] = [((3,), full, ends, SIDE_MA), ((3,), sum(necks), RISER_VIA_LOW[net] - PLATE_TOP, SIDE_MA)]
    sink = (side_left + riser_fingers[0][0], side_left + riser_fingers[-1][1])
    xs = [x for x, _ in bus_points[net]] + list(sink)
    bus_top = NP_TOP if net == "np" else NN_TOP
    metal(2, min(xs) - 1.0, bus_top - SOURCE_BUS_H, max(xs) + 1.0, bus_top)
    label(2, net, min(xs), bus_top - SOURCE_BUS_H / 2)
    bus = part("source bus (Metal2)", net, SIDE_MA, ("np", "nn"), path=net)
    bus["segments"] = [((2,), SOURCE_BUS_H, length, current) for length, current in collect(bus_points[net], *sink)]

    # lateral run in the ladder from the riser to the farthest half that carries
    spans = [(side_left + low, side_left + high) for low, high in riser_fingers]
    reach = max(min(0 if low <= left + HALF_W / 2 <= high else min(abs(left + HALF_W / 2 - low), abs(left + HALF_W / 2 - high)) for low, high in spans)
                for left, kind in halves if kind != "C") + HALF_W / 2
    ladder = part("source ladder (Metal2)", net, HALF_MA, ("np", "nn"), path=net)
    ladder["wires"].append((2, PLATE_TOP - mux_top + sum(high - low for band, low, high in BANDS if band == "s"), reach))

lines_x = {}
for net, (low, high) in line_box.items():
    xs = [x for x, _, _ in line_points[net]]
    lines_x[net] = [min(xs) - HALF_W / 2, max(xs) + HALF_W / 2]
pin_leg = {"outp": mux_left - 0.8 - PIN_LEG_W / 2, "outn": mux_left + mux_width + 0.8 + PIN_LEG_W / 2, "vdd": mux_left + mux_width / 2}
for net, (low, high) in line_box.items():
    x = pin_leg[net]
    # Past the last half that carries current, the line only reaches the off copies.
    carrying = [each for each, _, kind in line_points[net] if kind != "C"] + [x]
    span = [min(carrying) - max(HALF_W, PIN_LEG_W) / 2, max(carrying) + max(HALF_W, PIN_LEG_W) / 2]
    metal(4, span[0], low, span[1], high)
    metal(4, min(lines_x[net][0], span[0]), high - TAIL_H, max(lines_x[net][1], span[1]), high)
    label(4, net, span[0] + 0.5, (low + high) / 2)

    # line current from the carrying halves to the pin's leg, for either side passing or dumping
    worst = []
    for heavy in (0, 1):
        points = []
        for x, side, kind in line_points[net]:
            if kind == "C":
                continue
            full = side == heavy
            if net != "vdd" and not full:
                continue
            points.append((x, HALF_MA if full else KEEP_ALIVE_UNITS * UNIT_MA / 2))
        segments = collect(points, pin_leg[net] - PIN_LEG_W / 2, pin_leg[net] + PIN_LEG_W / 2)
        if sum(length * current for length, current in segments) > sum(length * current for length, current in worst):
            worst = segments
    part(f"{net} line (Metal4)", net, SIDE_MA if net != "vdd" else DUMP_MA, (net,))["segments"] = [((4,), LINE_H, length, current) for length, current in worst]

# mux gate lines to the pin edge
bottom = L_VSS - 1.5
drops = {"gp": mux_left - PIN_LEG_W - 2.5, "gd": mux_left + mux_width + PIN_LEG_W + 2.5}
for net, y in (("gp", L_GP), ("gd", L_GD)):
    xs = mux_stubs[net] + [drops[net]]
    hline(3, y, min(xs) - 0.2, max(xs) + 0.2)
    via(2, drops[net], y)
    vline(2, drops[net], bottom, y + 0.2, width=0.4)

# output and dump pins at the foot of their legs
for net, (low, high) in line_box.items():
    x = pin_leg[net]
    leg = part(f"{net} pin leg (Metal4)", net, SIDE_MA if net != "vdd" else DUMP_MA, (net,))
    wire(4, x - PIN_LEG_W / 2, bottom, x + PIN_LEG_W / 2, low, leg, length=(low + high) / 2 - bottom)
    drops[net] = x

# switch gates on Metal5 straight down to the pin edge
for net, x in gate_lines:
    vline(5, x, bottom, switch_top + 0.5)
    drops[net] = x

# vbn and vss trunks, straps at the top and bottom of the array
print("elk_path: trunks and pins")
vbn_x, vss_x = cell_left + 1.0, cell_right - 0.8
for low, high in ((VBN_LOW, VBN_HIGH), (array_top - VBN_HIGH, array_top - VBN_LOW)):
    metal(2, vbn_x - 0.5, low, x0(8) - 0.235, high)
for low, high in ((VSS_LOW, VSS_HIGH), (array_top - VSS_HIGH, array_top - VSS_LOW)):
    metal(2, x0(0) + UNIT_LEN + 0.23, low, vss_x + 0.5, high)
metal(2, vbn_x - 0.5, bottom, vbn_x + 0.5, array_top - VBN_LOW)
metal(2, vss_x - 0.5, bottom, vss_x + 0.5, array_top - VSS_LOW)
for y in (switch_top + 1.375, mux_top + 0.775):
    for dx in (-0.25, 0.25):
        via(1, vss_x + dx, y)
drops["vbn"] = vbn_x

# gates of the off copies over to the vss trunk
hline(3, L_VSS, min(mux_stubs["vss"]) - 0.2, vss_x + 0.2)
via(2, vss_x, L_VSS)

# vss on TopMetal1: two bands over the array into two trunk strips, each within the
# 30 um that needs no slit, joined by the pin bar at the foot. The strips sit between
# the output legs, so that outp and outn see the same TopMetal1.
middle = mux_left + mux_width / 2
trunks = [(middle - TRUNK_GAP / 2 - TRUNK_W, middle - TRUNK_GAP / 2), (middle + TRUNK_GAP / 2, middle + TRUNK_GAP / 2 + TRUNK_W)]
trunk_left, trunk_right = trunks[0][0], trunks[-1][1]
assert trunk_left > pin_leg["outp"] + PIN_LEG_W / 2 and trunk_right < pin_leg["outn"] - PIN_LEG_W / 2, "vss trunk over an output leg"
band = part("vss TopMetal1 over the array", 0, VSS_MA, ("vss",), spread="full")
band["factor"] = 0.5
reach = max(trunk_left - vss_strips[0][0], vss_strips[-1][1] - trunk_right)
for low, high in TOP_BANDS:
    wire(6, vss_strips[0][0] - 0.35, low, vss_strips[-1][1] + 0.35, high, band, along="x", length=reach)
for low, high in trunks:
    metal(6, low, bottom, high, MESH_HIGH)
metal(6, trunk_left, bottom, trunk_right, bottom + PIN_BAR_H)
centres = [(low + high) / 2 for low, high in TOP_BANDS]
part("vss TopMetal1 trunk", 0, VSS_MA, ("vss",))["segments"] = [
    ((6,), 2 * TRUNK_W, centres[0] - bottom - PIN_BAR_H, VSS_MA), ((6,), 2 * TRUNK_W, centres[1] - centres[0], VSS_MA / 2)]
pin_x = (trunk_left + trunk_right) / 2
part("vss TopMetal1 pin bar", 0, VSS_MA / 2, ("vss",))["segments"] = [((6,), PIN_BAR_H, pin_x - (trunks[0][0] + trunks[0][1]) / 2, VSS_MA / 2)]
top.shapes(layout.layer(METAL[6], 25)).insert(pya.DText("vss", snap(pin_x), snap(bottom + PIN_BAR_H / 2)))
rect((METAL[6], 2), trunk_left, bottom, trunk_right, bottom + PIN_BAR_H)

# pins along the foot
for net, x in drops.items():
    level = 5 if net.startswith("x") else 4 if net in line_box else 2
    width = PIN_LEG_W if net in line_box else 0.3
    pin = (x - width / 2, bottom, x + width / 2, bottom + 0.6)
    label(level, net, x, bottom + 0.3, pin)


# current table from what was drawn
def limit(level, width):
    if level in NARROW_LIMIT and width <= NARROW_LIMIT[level][0]:
        return NARROW_LIMIT[level][1]
    return LIMIT_MA_PER_UM[level] * width


def judge(item):
    """Drawn size, share of the kit's limit and drop (mV) of one element at its worst current."""
    current = item["current"]
    if item["segments"]:
        share = max(amps / sum(limit(level, width) for level in levels) for levels, width, _, amps in item["segments"])
        drop = sum(amps * length / sum(width / SHEET_OHM[level] for level in levels) for levels, width, length, amps in item["segments"])
        levels, width = item["segments"][0][:2]
        return f"{width:.2f} um " + " and ".join(METAL_NAME[level] for level in levels), share, drop
    if item["wires"]:
        capacity = sum(limit(level, width) for level, width, _ in item["wires"])
        conductance = sum(width / (SHEET_OHM[level] * length) for level, width, length in item["wires"] if length > 0)
        levels = sorted({level for level, _, _ in item["wires"]})
        width = min(width for _, width, _ in item["wires"])
        names = METAL_NAME[levels[0]] + (f" to {METAL_NAME[levels[-1]]}" if len(levels) > 1 else "")
        count = len(item["wires"]) // len(levels)
        drawn = f"{count} x {width:.2f} um {names}" if count > 1 else f"{width:.2f} um {names}"
        return drawn, current / capacity, current * item["factor"] / conductance if conductance else 0.0
    counts = {}
    for level, number in item["cuts"]:
        counts[level] = counts.get(level, 0) + number
    drawn = " + ".join(f"{number} {CUT_NAME[level]}" for level, number in counts.items())
    capacity = sum(number * CUT_LIMIT_MA[level] for level, number in counts.items())
    conductance = sum(number / CUT_OHM[level] for level, number in counts.items())
    if capacity == 0:
        return drawn, math.inf, math.inf
    return drawn, current / capacity, current / conductance


rows, problems = [], []
path_drop = {}
vss_rise = vss_spread = 0.0
for name, entry in table.items():
    judged = [(judge(item), item) for item in entry["items"].values() if item["current"] > 0]
    if not judged:
        continue
    (drawn, share, drop), item = max(judged, key=lambda pair: (pair[0][1], pair[0][2]))
    worst_drop = max(result[2] for result, _ in judged)
    least = min(result[2] for result, _ in judged)
    rows.append((name, drawn, item["current"], share, worst_drop))
    if share > SHARE_LIMIT:
        problems.append(f"current table: {name} at {100 * share:.0f} % of the kit's limit")
    for net in entry["nets"]:
        if net == "vss":
            vss_rise += worst_drop
            vss_spread += worst_drop if entry["spread"] == "full" else worst_drop - least if entry["spread"] == "range" else 0.0
        else:
            worst_on = {}
            for result, each in judged:
                worst_on[each["path"]] = max(worst_on.get(each["path"], 0.0), result[2])
            for path, drop in worst_on.items():
                path_drop[(net, path)] = path_drop.get((net, path), 0.0) + drop

# A net's drop is that of its worst path; rows without a path count on every path of the net.
net_drop, worst_path = {}, {}
for net in BUDGET_MV:
    shared = path_drop.get((net, None), 0.0)
    paths = {path: drop for (each, path), drop in path_drop.items() if each == net and path is not None and path not in BUDGET_MV}
    shared += path_drop.get((net, net), 0.0)
    worst_path[net] = max(paths, key=paths.get) if paths else None
    net_drop[net] = shared + (paths[worst_path[net]] if paths else 0.0)

print("elk_path: current table, worst DC current against the kit's limit, drop at the largest resistance")
print(f"  {'entry':44s} {'drawn':30s} {'mA':>6s} {'share':>6s} {'drop mV':>8s}")
for name, drawn, current, share, drop in rows:
    print(f"  {name:44s} {drawn:30s} {current:6.3f} {100 * share:5.0f} % {drop:8.3f}")
print(f"elk_path: vss rise {vss_rise:.3f} mV (budget {VSS_RISE_MV}), spread {vss_spread:.3f} mV (budget {VSS_SPREAD_MV})")
if vss_rise > VSS_RISE_MV:
    problems.append(f"current table: vss rise {vss_rise:.2f} mV over its {VSS_RISE_MV} mV budget")
if vss_spread > VSS_SPREAD_MV:
    problems.append(f"current table: vss spread {vss_spread:.2f} mV over its {VSS_SPREAD_MV} mV budget")
for net, drop in net_drop.items():
    print(f"elk_path: {net} drop {drop:.2f} mV (budget {BUDGET_MV[net]})" + (f", worst on {worst_path[net]}" if worst_path[net] else ""))
    if drop > BUDGET_MV[net]:
        problems.append(f"current table: {net} drop {drop:.2f} mV over its {BUDGET_MV[net]} mV budget")
risers = {}
for net in ("np", "nn"):
    risers[net] = sum(CUT_OHM[2] / sum(number for _, number in table[f"riser Via2 {where}"]["items"][net]["cuts"]) for where in ("at the bus", "at the mux"))
    risers[net] += judge(table["riser (Metal3)"]["items"][net])[2] / SIDE_MA
print(f"elk_path: risers np {risers['np']:.3f} ohm, nn {risers['nn']:.3f} ohm")
if abs(risers["np"] - risers["nn"]) > RISER_MATCH_OHM:
    problems.append(f"current table: risers differ by {abs(risers['np'] - risers['nn']):.2f} ohm")
if problems:
    for problem in problems:
        print(f"elk_path: {problem}", file=sys.stderr)
    sys.exit(1)

# write the GDS and a picture of it
os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
layout.write(OUT_GDS)
box = top.dbbox()
print(f"elk_path: {box.width():.1f} um x {box.height():.1f} um, written to {OUT_GDS}")
view = pya.LayoutView()
view.load_layout(OUT_GDS)
view.load_layer_props(LYP)
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(OUT_PNG, 900, int(900 * box.height() / box.width()))
print(f"elk_path: picture in {OUT_PNG}")

# elk_path layout

import os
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

OUT_GDS = os.environ.get("GDS", "build/layout/elk_path.gds")
OUT_PNG = os.environ.get("PNG", "doc/elk_path_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50}
VIA = {1: 19, 2: 29, 3: 49}

# The kit's PCells load only with KLAYOUT_PATH set to its klayout folder.
if pya.Library.library_by_name("SG13_dev") is None:
    raise SystemExit("elk_path: library SG13_dev not found; set KLAYOUT_PATH")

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


def via(level, x, y):
    x, y = snap(x), snap(y)
    rect((VIA[level], 0), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for each in (level, level + 1):
        metal(each, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y, low, high):
    """Vias from Metal low to Metal high; the pads between are grown to the minimum area."""
    for level in range(low, high):
        via(level, x, y)
    for level in range(low + 1, high):
        metal(level, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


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
    """PCell, and its geometry in its own frame: Activ box, Metal1 stripes and gate fingers sorted by x."""
    cell = layout.create_cell("nmos", "SG13_dev", params)
    boxes = lambda layer: sorted((shape.dbox for shape in cell.shapes(layout.layer(*layer)).each() if shape.is_box()), key=lambda box: box.left)
    activ = max(boxes(ACTIV), key=lambda box: box.area())
    return cell, activ, boxes((8, 0)), boxes(POLY)


# source array
# Row 0 and row 9 and columns 0 and 9 are the dummy ring; each thermometer cell
# fills the column pair (c, 9 - c) at rows 1, 4, 5, 8 or 2, 3, 6, 7.
print("elk_path: source array")
unit, unit_activ, unit_stripes, unit_polys = device(UNIT)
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
        for stripe in (stripe_y[0], stripe_y[-1]):
            metal(1, left + UNIT_LEN - 0.1, bottom + stripe - y0(0) - 0.08, left + UNIT_LEN + 0.3, bottom + stripe - y0(0) + 0.08)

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

        # drain up to its own stub on Metal2
        metal(2, left + 0.2, drain_y - 0.15, left + UNIT_LEN - 0.2, drain_y + 0.15)
        for index in range(8):
            via(1, left + 0.5 + index * (UNIT_LEN - 1.0) / 7, drain_y)
        slot = slots.get((row, column), 4)
        tracks.append((net, slot_x(column, slot), drain_y, column))

# vbn and vss lines, straps at both ends
print("elk_path: gate and source meshes")
VSS_LOW, VSS_HIGH = -1.3, -0.7
VBN_LOW, VBN_HIGH = -2.3, -1.7
for column in range(10):
    left = x0(column)
    metal(1, left + UNIT_LEN + 0.23, VSS_LOW, left + UNIT_LEN + 1.3, array_top - VSS_LOW)
    ptap(left + UNIT_LEN + 0.85, y0(0), left + UNIT_LEN + 1.2, array_top)
    for y in ((VSS_LOW + VSS_HIGH) / 2, array_top - (VSS_LOW + VSS_HIGH) / 2):
        for dx in (0.5, 0.95):
            via(1, left + UNIT_LEN + dx, y)
    if 1 <= column <= 8 or any(key[1] == column for key in keep_alive):
        metal(1, left - 0.5, VBN_LOW, left - 0.235, array_top - VBN_LOW)
        for y in ((VBN_LOW + VBN_HIGH) / 2, array_top - (VBN_LOW + VBN_HIGH) / 2):
            via(1, left - 0.3675, y)

# switch pairs, one under each column gap
print("elk_path: switch row")
BUS_TOP = VBN_LOW - 1.0
bus_y = {f"drain{cell}": BUS_TOP - 0.2 - cell * BUS_PITCH for cell in range(10)}
switch_top = BUS_TOP - 10 * BUS_PITCH - 2.0
pairs = []
for cell, units in enumerate(SWITCH_UNITS):
    ng = units * SWITCH_FINGERS_PER_UNIT
    pcell, activ, stripes, polys = device({"w": f"{units * SWITCH_W_UNIT:g}u", "l": SWITCH_L, "ng": str(ng)})
    pairs.append((cell, pcell, activ, stripes, polys))
finger = pairs[0][2].height()
switch_y = switch_top - finger
assert finger >= 1.3, "switch finger too short for two straps"

# Both straps sit inside the finger, 0.3 um from its ends, so a short finger
# keeps 0.5 um between them.
TOP_STRAP, FOOT_STRAP = switch_top - 0.3, switch_y + 0.3
gap_x = lambda cell: x0(cell) + UNIT_LEN + 1.1
NP_Y, NN_Y = switch_y - 1.3, switch_y - 3.5
m3_verticals = []

bus_span = {net: [gap_x(cell)] * 2 for cell, net in enumerate(bus_y)}
bus_span["np"], bus_span["nn"] = [], []
gate_lines = []
for cell, pcell, activ, stripes, polys in pairs:
    centre = gap_x(cell)
    width = activ.width()
    assert 2 * width + PAIR_GAP < COL_PITCH - 0.4, "switch pair wider than a column"
    for side, left in (("p", centre - PAIR_GAP / 2 - width), ("n", centre + PAIR_GAP / 2)):
        top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(left - activ.left, switch_y - activ.bottom)))
        xs = [left + (stripe.left + stripe.right) / 2 - activ.left for stripe in stripes]

        # gate bar on top
        rect(POLY, left, switch_top + 0.18, left + max(width, 0.8), switch_top + 0.55)
        metal(1, left + 0.1, switch_top + 0.235, left + max(width, 0.6) - 0.1, switch_top + 0.495)
        for poly in polys:
            contact(left + (poly.left + poly.right) / 2 - activ.left, switch_top + 0.365)
        gate_x = left + width / 2
        stack(gate_x, switch_top + 0.365, 1, 4)
        gate_lines.append((f"x{side}{cell}", gate_x))

        # sources up to the pair's strap, drains down to the strap at the foot
        for index, x in enumerate(xs):
            via(1, x, TOP_STRAP if index % 2 == 0 else FOOT_STRAP)
        metal(2, left, FOOT_STRAP - 0.2, left + width, FOOT_STRAP + 0.2)
        if side == "p":
            vline(2, left + 0.3, NP_Y, FOOT_STRAP + 0.2)
            bus_span["np"].append(left + 0.3)
        else:
            via(2, left + 0.3, FOOT_STRAP)
            via(2, left + 0.3, NN_Y)
            vline(3, left + 0.3, NN_Y, FOOT_STRAP + 0.2)
            m3_verticals.append(left + 0.3)
            bus_span["nn"].append(left + 0.3)
    metal(2, centre - PAIR_GAP / 2 - width, TOP_STRAP - 0.2, centre + PAIR_GAP / 2 + width, TOP_STRAP + 0.2)

    # drain bus down to the pair
    net = f"drain{cell}"
    via(2, centre, TOP_STRAP)
    via(2, centre, bus_y[net])
    vline(3, centre, TOP_STRAP - 0.2, bus_y[net] + 0.2)

switch_left = gap_x(0) - PAIR_GAP / 2 - pairs[0][2].width()
switch_right = gap_x(9) + PAIR_GAP / 2 + pairs[9][2].width()
cell_left, cell_right = min(switch_left, x0(0)) - 3.0, max(switch_right, x0(9) + COL_PITCH) + 2.5
ptap(switch_left - 0.5, switch_top + 1.2, cell_right - 0.3, switch_top + 1.55)

# drain tracks straight down the columns
print("elk_path: drain tracks")
for net, x, drain_y, column in tracks:
    end = bus_y.get(net, NP_Y if net == "np" else NN_Y)
    vline(3, x, end - 0.2, drain_y + 0.2)
    via(2, x, drain_y)
    via(2, x, end)
    bus_span[net].append(x)
    if net in ("np", "nn"):
        m3_verticals.append(x)
for net, y in bus_y.items():
    hline(2, y, min(bus_span[net]) - 0.3, max(bus_span[net]) + 0.3)
    label(2, net, min(bus_span[net]), y)

# mux, CABBAC on each side, gates at the foot
# C is the off copy of the pass device, with its drain on the opposite output.
print("elk_path: mux")
half, half_activ, half_stripes, half_polys = device(MUX_HALF)
HALF_W, HALF_H = half_activ.width(), half_activ.height()
ORDER = "CABBAC"
side_width = len(ORDER) * HALF_W + (len(ORDER) - 1) * HALF_GAP
mux_width = 2 * side_width + SIDE_GAP
mux_left = (x0(0) + x0(9) + UNIT_LEN) / 2 - mux_width / 2
mux_top = NN_Y - 4.0
mux_y = mux_top - HALF_H
L_OUTP, L_OUTN, L_VDD, L_GP, L_GD, L_VSS = (mux_y - 1.5 - step * 0.8 for step in range(6))
ptap(mux_left - 1.0, mux_top + 0.6, cell_right - 0.3, mux_top + 0.95)
mux_stubs = {"outp": [], "outn": [], "vdd": [], "gp": [], "gd": [], "vss": []}
for side, (net, out, other) in enumerate((("np", "outp", "outn"), ("nn", "outn", "outp"))):
    side_left = mux_left + side * (side_width + SIDE_GAP)
    gates = {"A": "gp", "B": "gd", "C": "vss"}
    drains = {"A": out, "B": "vdd", "C": other}
    for index, kind in enumerate(ORDER):
        left = side_left + index * (HALF_W + HALF_GAP)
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

        # gate bar at the foot
        rect(POLY, left, mux_y - 0.55, left + HALF_W, mux_y - 0.18)
        metal(1, left + 0.1, mux_y - 0.495, left + HALF_W - 0.1, mux_y - 0.235)
        for poly in half_polys:
            contact(local((poly.left + poly.right) / 2), mux_y - 0.365)
        gate_x = left + (HALF_W - 0.6 if mirrored else 0.6)
        drain_x = left + (0.6 if mirrored else HALF_W - 0.6)
        via(1, gate_x, mux_y - 0.365)
        gate_level = {"gp": L_GP, "gd": L_GD, "vss": L_VSS}[gates[kind]]
        vline(2, gate_x, gate_level - 0.2, mux_y - 0.365)
        via(2, gate_x, gate_level)
        mux_stubs[gates[kind]].append(gate_x)

        # two vias a stripe into the source strap and the drain strap
        for number, x in enumerate(xs):
            low = mux_top - 1.05 if number % 2 == 0 else mux_y + 0.35
            metal(1, x - 0.145, low, x + 0.145, low + 0.7)
            for dy in (0.145, 0.555):
                via(1, x, low + dy)
        metal(2, left, mux_y + 0.3, left + HALF_W, mux_y + 1.1)
        drain_level = {"outp": L_OUTP, "outn": L_OUTN, "vdd": L_VDD}[drains[kind]]
        vline(2, drain_x, drain_level - 0.2, mux_y + 1.1)
        via(2, drain_x, drain_level)
        mux_stubs[drains[kind]].append(drain_x)
    side_right = side_left + side_width
    metal(2, side_left, mux_top - 1.1, side_right, mux_top - 0.3)

    # common node from its bus down to the source strap
    if net == "nn":
        x = side_left + side_width / 2
        vline(2, x, mux_top - 1.1, NN_Y)
    else:
        x = next(x for x in (side_left + 0.5 + step * 0.5 for step in range(int(side_right - side_left - 1) * 2))
                 if all(abs(x - other) > 0.7 for other in m3_verticals))
        via(2, x, NP_Y)
        via(2, x, mux_top - 0.7)
        vline(3, x, mux_top - 0.9, NP_Y + 0.2)
    bus_span[net].append(x)

for net, y in (("np", NP_Y), ("nn", NN_Y)):
    hline(2, y, min(bus_span[net]) - 0.3, max(bus_span[net]) + 0.3, width=0.5)
    label(2, net, min(bus_span[net]), y)

# mux lines to the pin edge
bottom = L_VSS - 1.5
drops = {"outp": mux_left - 1.0, "outn": mux_left + mux_width + 1.0, "vdd": mux_left - 2.0, "gp": mux_left - 3.0, "gd": mux_left + mux_width + 2.0}
for net, y in (("outp", L_OUTP), ("outn", L_OUTN), ("vdd", L_VDD), ("gp", L_GP), ("gd", L_GD)):
    xs = mux_stubs[net] + [drops[net]]
    hline(3, y, min(xs) - 0.2, max(xs) + 0.2)
    via(2, drops[net], y)
    vline(2, drops[net], bottom, y + 0.2, width=0.4)

# switch gates on Metal4 straight down to the pin edge
for net, x in gate_lines:
    vline(4, x, bottom, switch_top + 0.5)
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
drops["vbn"], drops["vss"] = vbn_x, vss_x

# gates of the off copies over to the vss trunk
hline(3, L_VSS, min(mux_stubs["vss"]) - 0.2, vss_x + 0.2)
via(2, vss_x, L_VSS)

# pins along the foot
for net, x in drops.items():
    level = 4 if net.startswith("x") else 2
    pin = (x - 0.15, bottom, x + 0.15, bottom + 0.6)
    label(level, net, x, bottom + 0.3, pin)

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

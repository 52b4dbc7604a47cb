# elk_dac floorplan

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT_PNG = ROOT / "doc/floorplan.png"

# drawn path, as printed by make layout, and its parts in its own frame (pin edge at y = 0)
PATH = (112.5, 108.8)
ARRAY = (2.3, 71.0, 100.2, 35.5)
SWITCHES = (10.3, 50.0, 98.0, 1.9)
MUX = (21.2, 22.0, 62.4, 10.4)
MUX_TAP_Y = 18.2
VBN_PIN_X = 0.5

# placement (um): routing band along the horizontal axis, driver channel under each path
BAND_HALF = 15.0
CHANNEL = 34.0
HALF_SIDE = BAND_HALF + CHANNEL + PATH[1]
COLUMN_HALF = HALF_SIDE - PATH[0]

# estimate rule for blocks not yet drawn
# Each finger takes its width plus 0.6 um by its length plus 0.6 um for contacts, and a block
# three times the sum for wells, taps and wiring. A cap_cmim takes its plate plus 1.2 um.
SPREAD = 3.0
SHAPES = {"elk_swdrv": 8.0, "elk_muxdrv": 56.0, "elk_ring": 40.0, "elk_bias": 15.0}

# wires
SHEET = {"Metal3": 0.088, "Metal4": 0.088, "TopMetal1": 0.018}
LAYER = {"clock": "Metal3", "output": "TopMetal1", "pad": "TopMetal1", "vbn": "Metal4"}


def si(text):
    number, unit = re.match(r"([0-9.eE+-]+)([a-z]*)", text).groups()
    return float(number) * {"u": 1.0, "n": 1e-3}.get(unit, 1e6)


def device_area(cell):
    plain, plate = 0.0, 0.0
    for line in (ROOT / f"circuits/{cell}.spice").read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split("$")[0].split()
        values = dict(word.split("=") for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        width, length = si(values.get("w", "0")), si(values.get("l", "0"))
        if "mos" in model:
            fingers = int(values["ng"]) * int(values.get("m", 1))
            plain += fingers * (width / int(values["ng"]) + 0.6) * (length + 0.6)
        elif model == "rppd":
            plain += (width + 1.0) * (length + 2.0)
        elif model == "cap_cmim":
            plate += (width + 1.2) * (length + 1.2)
    return SPREAD * plain, plate


def wire_parameters():
    text = (ROOT / "circuits/elk_wires.spice").read_text()
    return {name: float(value) for name, value in re.findall(r"wire_(\w+?)=([0-9.]+)\b", text)}


def mirror(box, sx, sy):
    x, y, w, h = box
    return (min(sx * x, sx * (x + w)), min(sy * y, sy * (y + h)), w, h)


def manhattan(points):
    return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:]))


# estimate the blocks from their devices
print("floorplan: block sizes")
blocks = {}
for cell, width in SHAPES.items():
    area, plate = device_area(cell)
    blocks[cell] = (width, area / width)
    print(f"  {cell}: {area:.0f} um2 of devices and wiring, {width:.1f} x {area / width:.1f} um (estimate)"
          + (f", plus {plate:.0f} um2 of cap_cmim" if plate else ""))
print(f"  elk_path: {PATH[0]} x {PATH[1]} um (drawn)")
_, plate = device_area("elk_bias")
DECAP_WIDTH = 15.0
decap = (DECAP_WIDTH, plate / 4 / DECAP_WIDTH)

# place slice 0 in the upper right quadrant
path_box = (COLUMN_HALF, BAND_HALF + CHANNEL, *PATH)
edge = path_box[1]
mux_x = COLUMN_HALF + MUX[0] + MUX[2] / 2
muxdrv = blocks["elk_muxdrv"]
muxdrv_box = (mux_x - muxdrv[0] / 2, BAND_HALF + 1.0, *muxdrv)
swdrv = blocks["elk_swdrv"]
swdrv_boxes = []
for left in (COLUMN_HALF + 0.2, muxdrv_box[0] + muxdrv[0] + 1.0):
    for index in range(5):
        row, column = divmod(index, 3)
        swdrv_boxes.append((left + column * swdrv[0], BAND_HALF + 1.0 + row * (swdrv[1] + 1.0), *swdrv))
ring = blocks["elk_ring"]
ring_box = (-ring[0] / 2, -ring[1] / 2, *ring)
bias = blocks["elk_bias"]
bias_box = (COLUMN_HALF + 1.0, -bias[1] / 2, *bias)
decap_box = (COLUMN_HALF - 0.5 - decap[0], edge + 2.0, *decap)

# route the branches of slice 0, the others mirrored
clock_pin = (mux_x, muxdrv_box[1])
tap = (mux_x, edge + MUX_TAP_Y)
vbn_pin = (COLUMN_HALF + VBN_PIN_X, edge)
bias_pin = (bias_box[0], 0.0)
riser = COLUMN_HALF - 0.6
routes = {
    "clock": [(0.0, 0.0), (0.0, 10.0), (clock_pin[0], 10.0), clock_pin],
    "output": [tap, (tap[0], 4.0), (0.0, 4.0), (0.0, 0.0)],
    "pad": [(0.0, 0.0), (0.0, -HALF_SIDE)],
    "vbn": [bias_pin, (riser, 0.0), (riser, ring[1] / 2 + 2.0), (-riser, ring[1] / 2 + 2.0),
            (-riser, edge - 1.0), (-vbn_pin[0], edge - 1.0), (-vbn_pin[0], edge)],
}
near_vbn = [bias_pin, (riser, 0.0), (riser, edge - 1.0), (vbn_pin[0], edge - 1.0), vbn_pin]

# compare with the estimates that elk_dac simulates
print("floorplan: branches")
drawn = wire_parameters()
lengths = {name: manhattan(points) for name, points in routes.items()}
failures = 0
print("  branch | layer | length (um) | width (um) | R (ohm) | C (fF) | simulated length")
for name, length in lengths.items():
    width = drawn[f"{name}_width"]
    simulated = drawn[f"{name}_length"]
    resistance = SHEET[LAYER[name]] * simulated / width
    capacitance = (0.2 + 0.02 * (width - 1.0)) * simulated
    print(f"  {name} | {LAYER[name]} | {length:.1f} | {width:g} | {resistance:.2f} | {capacitance:.1f} | {simulated:g}")
    if simulated < length - 1.0 or simulated > length + 2.0:
        print(f"  {name}: the floorplan gives {length:.1f} um, circuits/elk_wires.spice {simulated:g} um")
        failures += 1
print(f"floorplan: square of {2 * HALF_SIDE:.1f} um, column {2 * COLUMN_HALF:.1f} um, band {2 * BAND_HALF:.1f} um")
if failures:
    sys.exit(1)

# draw the four quadrants
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

figure, axes = plt.subplots(figsize=(7, 7))
colours = {"clock": "tab:red", "output": "tab:blue", "pad": "tab:blue", "vbn": "tab:green"}
for slice_index, (sx, sy) in enumerate(((1, 1), (-1, 1), (-1, -1), (1, -1))):
    parts = [(path_box, "0.85", None), (decap_box, "khaki", "decap"), (muxdrv_box, "salmon", "muxdrv")]
    parts += [(box, "lightblue", None) for box in swdrv_boxes]
    for part, colour, name in parts:
        x, y, w, h = mirror(part, sx, sy)
        axes.add_patch(Rectangle((x, y), w, h, facecolor=colour, edgecolor="k", linewidth=0.5))
        if name:
            axes.text(x + w / 2, y + h / 2, name, ha="center", va="center", fontsize=6)
    for inner, colour in ((ARRAY, "0.7"), (SWITCHES, "0.5"), (MUX, "tab:orange")):
        x, y, w, h = mirror((COLUMN_HALF + inner[0], edge + inner[1], inner[2], inner[3]), sx, sy)
        axes.add_patch(Rectangle((x, y), w, h, facecolor=colour, edgecolor="none"))
    x, y, w, h = mirror((COLUMN_HALF + ARRAY[0], edge + ARRAY[1], ARRAY[2], ARRAY[3]), sx, sy)
    axes.text(x + w / 2, y + h / 2, f"slice {slice_index}, unit array", ha="center", va="center", fontsize=7)
    # The bias sits on the right, so the right-hand vbn branches are the near ones.
    vbn_route = near_vbn if sx > 0 else routes["vbn"]
    for name, points, flip in (("clock", routes["clock"], sx), ("output", routes["output"], sx), ("vbn", vbn_route, 1)):
        axes.plot([flip * p[0] for p in points], [sy * p[1] for p in points], color=colours[name], linewidth=1.2)
for box, colour, name in ((ring_box, "plum", "elk_ring"), (bias_box, "palegreen", "bias")):
    x, y, w, h = box
    axes.add_patch(Rectangle((x, y), w, h, facecolor=colour, edgecolor="k", linewidth=0.5))
    axes.text(x + w / 2, y + h / 2, name, ha="center", va="center", fontsize=6)
axes.plot(*zip(*routes["pad"]), color=colours["pad"], linewidth=2.0)
for name, colour in (("clock star, Metal3", "tab:red"), ("output star and pad run, TopMetal1", "tab:blue"),
                     ("vbn branches, Metal4", "tab:green")):
    axes.plot([], [], color=colour, label=name)
axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.06), ncol=3, fontsize=7, frameon=False)
axes.set_xlim(-HALF_SIDE - 5, HALF_SIDE + 5)
axes.set_ylim(-HALF_SIDE - 5, HALF_SIDE + 5)
axes.set_aspect("equal")
axes.set_xlabel("um")
axes.set_title(f"elk_dac floorplan, {2 * HALF_SIDE:.0f} um square (generated by layout/floorplan.py)", fontsize=9)
figure.tight_layout()
figure.savefig(OUT_PNG, dpi=110)
print(f"floorplan: picture in {OUT_PNG.relative_to(ROOT)}")

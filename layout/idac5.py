import os
import sys

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [PDK + "/python", PDK + "/python/pycell4klayout-api/source/python"]
os.environ.setdefault("KLAYOUT_PATH", PDK)
import pya
import sg13g2_pycell_lib  # registers the SG13_dev PCells

# unit array, top row first: r reference, 0-4 bit units, d dummy
ARRAY = [
    "ddddddddddddddddddd",
    "dd3r424r313r424r3dd",
    "dr4r4r4r404r4r4r4rd",
    "dd3r424r313r424r3dd",
    "ddddddddddddddddddd",
]
# the wide dummy rows take the name unit_dummy and give the array its bounds, so the
# single dummies beside the units are named outside the unit_ group
CELL_NAME = {"r": "unit_ref", "d": "side_dummy", **{b: "unit_b" + b for b in "01234"}}
NET = {"r": "r", **{b: "s" + b for b in "01234"}}
PITCH_X, PITCH_Y = 1.8, 21.3
ROW_WIDTH = (len(ARRAY[0]) - 1) * PITCH_X + 1.0
TOP = (len(ARRAY) - 1) * PITCH_Y + 20.68

# trunks over the right ring and tap, one per net
TRUNK = {net: 32.1 + 0.7 * i for i, net in enumerate(["iref", "r", "s0", "s1", "s2", "s3", "s4"])}
TRACK = {net: 20.0 - 0.6 * i for i, net in enumerate(["r", "s0", "s1", "s2", "s3", "s4"])}

# cascodes, fingers upright on one gate bar between two tiers:
# lower left corner, total width, fingers, y of the source strap.
# Bits 2 to 4 keep the reference's 64 um fingers, because the cascode's vgs moves with finger
# width and the units' drain voltage with it.
GATE_Y = 36.48
CASCODES = {
    "rc": (37.0, 36.96, 256, 4, 45.0),
    "c4": (47.32, 36.96, 256, 4, 55.0),
    "c3": (57.64, 36.96, 128, 2, 70.0),
    "c2": (63.2, 36.96, 64, 1, 90.0),
    "c1": (37.0, 4.0, 32, 1, 13.0),
    "c0": (40.18, 20.0, 16, 1, 33.5),
}
SOURCE = {"rc": "r", "c4": "s4", "c3": "s3", "c2": "s2", "c1": "s1", "c0": "s0"}
RC_DRAIN_Y = 50.0

# upper tier drains go down to their switch rows on Metal3: x of the drop, y of the strap
DROP = {"c4": (44.0, 75.0), "c3": (45.0, 78.0), "c2": (46.0, 87.0)}

# switch rows under the upper tier, one row per bit from the top
SWITCH_X = 55.88
ROW_Y = [31.0 - 3.0 * bit for bit in range(5)]
RIGHT = SWITCH_X + 11.9

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("idac5")
L = {name: ly.layer(*number) for name, number in {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
    "v2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "m1_text": (8, 25)}.items()}


def box(layer, x1, y1, x2, y2, cell=top):
    cell.shapes(L[layer]).insert(pya.DBox(x1, y1, x2, y2))


def via1(x, y):
    box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("m3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def contact(x, y, cell=top):
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, cell)


def device(kind, w, l, ng, x, y, rotate=False, cell=top):
    pcell = ly.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
    trans = pya.DTrans(pya.DTrans.R90, x, y) if rotate else pya.DTrans(x, y)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))


def tap(kind, x, y, length):
    pcell = ly.create_cell(kind, "SG13_dev", {"w": "1u", "l": f"{length:.2f}u"})
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


def label(text, x, y):
    top.shapes(L["m1_text"]).insert(pya.DText(text, x, y))


# unit cells: one nmos of l=20u turned upright, its gate contacted at the source end
def unit(name, width):
    cell = ly.create_cell(name)
    device("nmos", f"{width:g}u", "20u", 1, width, 0.0, rotate=True, cell=cell)
    box("poly", width - 0.1, 0.40, width + 0.40, 0.82, cell)
    contact(width + 0.24, 0.61, cell)
    box("m1", width - 0.1, 0.465, width + 0.385, 0.755, cell)
    return cell


units = {char: unit(name, 1.0) for char, name in CELL_NAME.items()}
wide_dummy = unit("unit_dummy", round(ROW_WIDTH, 3))

# unit array
tracks = {}
for i, row in enumerate(ARRAY):
    y = (len(ARRAY) - 1 - i) * PITCH_Y
    box("m1", -2.2, y - 0.3, 35.4, y + 0.23)

    # a row of dummies only is drawn as one device as wide as the row: the next row sees
    # the same diffusion edge and poly, and the simulator has 18 devices fewer
    if set(row) == {"d"}:
        top.insert(pya.DCellInstArray(wide_dummy.cell_index(), pya.DTrans(0.0, y)))
        box("m1", ROW_WIDTH - 1.0, y + 0.07, ROW_WIDTH, y + 20.61)
        continue
    for col, char in enumerate(row):
        x = col * PITCH_X
        top.insert(pya.DCellInstArray(units[char].cell_index(), pya.DTrans(x, y)))
        if char == "d":
            box("m1", x, y + 0.07, x + 1.0, y + 20.61)  # gate, source and drain on vss
            continue
        net = NET[char]
        via1(x + 1.24, y + 0.61)
        tracks.setdefault(("iref", y + 0.61), []).append(x + 1.24)
        box("m1", x + 0.35, y + TRACK[net] - 0.145, x + 0.65, y + 20.61)
        via1(x + 0.5, y + TRACK[net])
        tracks.setdefault((net, y + TRACK[net]), []).append(x + 0.5)

# array tracks out to the trunks
reach = {}
for (net, y), xs in tracks.items():
    box("m2", min(xs) - 0.2, y - 0.15, TRUNK[net] + 0.2, y + 0.15)
    via2(TRUNK[net], y)
    reach.setdefault(net, []).append(y)


def link(net, xs, y):
    box("m2", TRUNK[net] - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
    for x in xs:
        via1(x, y)
    via2(TRUNK[net], y)
    reach[net].append(y)


def feed(bit, x):
    y = ROW_Y[bit] + 0.25
    box("m2", x - 0.2, y - 0.15, SWITCH_X + 2.39, y + 0.15)
    return y


def drop(bit, x, y):
    row = feed(bit, x)
    box("m3", x - 0.2, min(row, y) - 0.2, x + 0.2, max(row, y) + 0.2)
    via2(x, row)
    via2(x, y)


# cascodes, sources to the trunks on the left
for name, (x, y, width, fingers, source_y) in CASCODES.items():
    device("nmos", f"{width}u", "2u", fingers, x, y)
    strips = [x + 0.15 + 2.38 * i for i in range(fingers + 1)]
    link(SOURCE[name], strips[0::2], source_y)

    # drains: the reference's onto iref, the lower tier's straight along their switch rows
    drains = strips[1::2]
    if name == "rc":
        link("iref", drains, RC_DRAIN_Y)
        continue
    bit = int(name[1])
    if name in DROP:
        drop_x, strap_y = DROP[name]
        box("m2", drop_x - 0.2, strap_y - 0.15, drains[-1] + 0.2, strap_y + 0.15)
        drop(bit, drop_x, strap_y)
    else:
        strap_y = feed(bit, drains[0])
    for drain in drains:
        via1(drain, strap_y)

# gate bar joining both tiers, contacted near the trunks
box("poly", 37.34, GATE_Y - 0.3, 65.54, GATE_Y + 0.3)
contact(38.2, GATE_Y)
box("m1", 38.055, GATE_Y - 0.18, 38.345, GATE_Y + 0.18)
link("iref", [38.2], GATE_Y)
label("iref", 38.2, GATE_Y)

# trunks
for net, ys in reach.items():
    box("m3", TRUNK[net] - 0.2, min(ys) - 0.2, TRUNK[net] + 0.2, max(ys) + 0.2)

# switch rows: ret bus, ret switch, out switch, out bus, inverter nmos, vss bus, inverter pmos, vdd bus
sx = SWITCH_X
for bit, sy in enumerate(ROW_Y):
    device("nmos", "0.5u", "0.5u", 1, sx + 0.8, sy)
    device("nmos", "0.5u", "0.5u", 1, sx + 2.4, sy)
    device("nmos", "0.15u", "0.13u", 1, sx + 5.0, sy + 0.1)
    device("pmos", "0.3u", "0.13u", 1, sx + 7.6, sy + 0.1)
    box("m1", sx, sy, sx + 1.03, sy + 0.5)
    box("m1", sx + 1.75, sy, sx + 2.63, sy + 0.5)
    via1(sx + 2.19, sy + 0.25)
    box("m1", sx + 3.35, sy, sx + 4.4, sy + 0.5)
    box("m1", sx + 5.64, sy + 0.12, sx + 6.4, sy + 0.38)
    box("m1", sx + 8.18, sy + 0.1, sx + 9.2, sy + 0.4)

    # bit input: out switch gate and both inverter gates
    box("poly", sx + 2.74, sy - 0.97, sx + 3.24, sy)
    contact(sx + 2.99, sy - 0.75)
    box("m1", sx + 2.84, sy - 0.95, sx + 3.14, sy - 0.55)
    via1(sx + 2.99, sy - 0.75)
    box("poly", sx + 5.37, sy - 0.95, sx + 5.50, sy + 0.1)
    box("poly", sx + 7.94, sy - 0.95, sx + 8.07, sy + 0.1)
    box("poly", sx + 5.37, sy - 0.95, sx + 8.07, sy - 0.55)
    contact(sx + 6.95, sy - 0.75)
    box("m1", sx + 6.75, sy - 0.95, sx + 7.15, sy - 0.55)
    via1(sx + 6.95, sy - 0.75)
    box("m2", sx + 2.79, sy - 0.9, sx + 7.15, sy - 0.6)
    label(f"b{bit}", sx + 2.99, sy - 0.75)

    # inverted bit: inverter output to the ret switch gate
    box("poly", sx + 1.14, sy + 0.5, sx + 1.64, sy + 1.3)
    contact(sx + 1.39, sy + 1.1)
    box("m1", sx + 1.24, sy + 0.9, sx + 1.54, sy + 1.3)
    via1(sx + 1.39, sy + 1.1)
    box("m1", sx + 5.0, sy + 0.12, sx + 5.3, sy + 1.25)
    via1(sx + 5.15, sy + 1.1)
    box("m1", sx + 7.6, sy + 0.1, sx + 7.9, sy + 1.25)
    via1(sx + 7.75, sy + 1.1)
    box("m2", sx + 1.19, sy + 0.95, sx + 7.95, sy + 1.25)

# switch buses and well
low, high = min(ROW_Y) - 0.05, max(ROW_Y) + 0.55
box("m1", sx, low, sx + 0.4, high)
box("m1", sx + 4.0, low, sx + 4.4, high)
box("m1", sx + 6.0, -1.3, sx + 6.4, high)
box("m1", sx + 8.8, low - 2.45, sx + 9.2, high)
box("nwell", sx + 7.1, low - 2.95, sx + 9.9, high + 0.35)
tap("ntap1", sx + 8.5, low - 2.45, 1.0)

# substrate taps, vss rail and ports
tap("ptap1", -2.2, -1.3, TOP + 1.3)
tap("ptap1", 34.4, -1.3, TOP + 1.3)
tap("ptap1", RIGHT - 1.0, -1.3, TOP + 1.3)
box("m1", -2.2, -1.3, RIGHT, -0.8)
label("ret", sx + 0.2, low + 8.0)
label("out", sx + 4.2, low + 8.0)
label("vdd", sx + 9.0, low + 8.0)
label("vss", 10.0, -1.05)

# origin at the lower left corner
bbox = top.dbbox()
top.transform(pya.DTrans(-bbox.left, -bbox.bottom))
ly.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/idac5.gds")

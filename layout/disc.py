import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
os.environ.setdefault("KLAYOUT_PATH", KIT)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "m4_text": (50, 25),
    "via4": (66, 0), "m5": (67, 0), "topmetal1": (126, 0), "nwell": (31, 0),
}
GAP = 1.2
WELL_GAP = 2.0
TRACK = 0.5
VIA = 0.19
CAP = 25.8
# first-stage, high-impedance and fast nets keep a free track either side, and quiet spines or
# empty places (None) between their spines
SPACED = ["inp", "a", "b", "inm", "c", "e", "d", "hitn", "out"]
SPINE_ORDER = ["pbias", "inp", "vdd", "a", "tail", "b", "vss", "inm", "ib", None, "c", None]
# nets that swing at the decision; their spines come first, apart, and a vdd spine parts them
# from the quiet ones
FAST = ["e", "d", "hitn", "out", "sp", "vdo"]
# switch-to-cascode nodes never leave first metal, because what couples into them reaches a and b
LOCAL = ["sa", "sb"]
ABOVE_CAP = 3

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("disc")


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, name, x, y):
    rect(cell, name, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def extent(cell, *names):
    box = pya.DBox()
    for name in names:
        box += cell.dbbox_per_layer(layer(name))
    return box


def place(parent, child, x, y, rotation=0):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, False, x, y)))


class Item:
    """A placed cell with its pins (x, y, net) in its own coordinates."""

    def __init__(self, cell, pins, well=None):
        self.cell, self.pins, self.well = cell, pins, well
        self.body = extent(cell, "activ", "poly", "m1")
        self.anchor = extent(cell, "activ") if not cell.dbbox_per_layer(layer("activ")).empty() \
            else self.body


gate_contact = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def mos(name, model, w, l, ng, d=None, g=None, s=None, strips=None, well="vdd"):
    cell = layout.create_cell(name)
    device = pcell(model, w=w, l=l, ng=str(ng))
    place(cell, device, 0, 0)
    activ = extent(device, "activ")
    fingers = extent(device, "poly")
    metal = pya.Region(device.begin_shapes_rec(layer("m1"))).merged()
    xs = sorted(box.bbox().center().x * layout.dbu for box in metal.each())
    strips = strips or [s if i % 2 == 0 else d for i in range(ng + 1)]
    assert len(xs) == len(strips) == ng + 1, name
    pins = [(x, activ.top - 0.17, net) for x, net in zip(xs, strips) if net]

    # gate bar under the fingers, contacted beside the device, so that no drain or source lead
    # crosses the gate on its way up to the channel
    bar = min(fingers.bottom + 0.1, activ.bottom - 0.08)
    gx, gy = activ.right + 0.45, bar - 0.15
    rect(cell, "poly", fingers.left, bar - 0.3, gx, bar)
    place(cell, gate_contact, gx, gy)
    pins.append((gx, gy, g))
    return Item(cell, pins, well if model == "pmos" else None)


def tap(net, well=None):
    kind = "ntap1" if well else "ptap1"
    cell = pcell(kind, w="1u", l="1u")
    return Item(cell, [(0.5, 0.5, net)], well)


def resistor(name, a, b, w, l):
    cell = layout.create_cell(name)
    body = pcell("rppd", w=w, l=l)
    place(cell, body, 0, 0, rotation=1)
    ends = pya.Region(cell.begin_shapes_rec(layer("m1"))).merged()
    xs = sorted(box.bbox().center().x * layout.dbu for box in ends.each())
    ys = [box.bbox().center().y * layout.dbu for box in ends.each()]
    return Item(cell, [(xs[0], ys[0], a), (xs[1], ys[0], b)])


# matched core, one character per unit, d for a dummy
PAIR = ["dABBAd",
        "dBAABd"]
LOAD = ["dABBAd"]

pair = {
    "A": mos("pair_a", "pmos", "20u", "0.5u", 2, d="a", g="inp", s="tail"),
    "B": mos("pair_b", "pmos", "20u", "0.5u", 2, d="b", g="inm", s="tail"),
    "d": mos("pair_dummy", "pmos", "20u", "0.5u", 2, d="vdd", g="vdd", s="vdd"),
}
load = {
    "A": mos("load_a", "nmos", "2u", "2u", 1, d="a", g="a", s="vss"),
    "B": mos("load_b", "nmos", "2u", "2u", 1, d="b", g="b", s="vss"),
    "d": mos("load_dummy", "nmos", "2u", "2u", 1, d="vss", g="vss", s="vss"),
}

# hysteresis stack: the diffusions between fingers are left unwired, so each is a series node;
# the two halves meet at h26
stack_low = mos("xmh0_25", "pmos", "104u", "1u", 26, g="pbias", strips=["vdd"] + [None] * 25 + ["h26"])
stack_high = mos("xmh26_51", "pmos", "104u", "1u", 26, g="pbias", strips=["h26"] + [None] * 25 + ["hyst"])


def ptap():
    return tap("vss")


def ntap():
    return tap("vdd", well="vdd")


# rows from the bottom, each with its wiring channel above; the capacitor covers the first three
# and stays clear of the pair, so that every pair unit sees the same metal above it
rows = [
    [ptap(), resistor("xrout", "vdd", "vdo", "0.5u", "38.7u"), ptap(),
     mos("xmi2n", "nmos", "1u", "0.13u", 1, g="hitn", strips=["out", "vss"]),
     mos("xmi1n", "nmos", "0.5u", "0.13u", 1, g="d", strips=["hitn", "vss"]), ptap(),
     mos("xmi2p", "pmos", "2u", "0.13u", 1, g="hitn", strips=["out", "vdo"], well="vdo"),
     mos("xmi1p", "pmos", "1u", "0.13u", 1, g="d", strips=["hitn", "vdo"], well="vdo"),
     tap("vdo", well="vdo")],
    [ptap(),
     mos("xm8", "nmos", "24u", "2u", 4, d="m", g="m", s="vss"),
     mos("xm9", "nmos", "24u", "2u", 4, d="c", g="m", s="vss"), ptap(),
     mos("xm14", "nmos", "8u", "2u", 2, d="n", g="n", s="vss"),
     mos("xm15", "nmos", "8u", "2u", 2, d="e", g="n", s="vss"), ptap(),
     mos("xms3", "nmos", "1u", "0.5u", 1, g="e", strips=["d", "vss"]), ptap()],
    [ptap()] + [load[unit] for unit in LOAD[0]] + [ptap(),
     mos("xmb", "nmos", "4u", "2u", 2, d="ib", g="ib", s="vss"),
     mos("xml", "nmos", "4u", "2u", 2, d="pbias", g="ib", s="vss"), ptap(), ntap(),
     mos("xm13", "pmos", "4u", "0.5u", 1, g="m", strips=["n", "tail3"]),
     mos("xm12", "pmos", "4u", "0.5u", 1, d="e", g="c", s="tail3"),
     mos("xms2", "pmos", "1u", "0.5u", 1, g="e", strips=["d", "sp"]),
     mos("xms1", "pmos", "8u", "1u", 2, d="sp", g="pbias", s="vdd"), ntap()],
    [ntap()] + [pair[unit] for unit in PAIR[0]] + [ntap(),
     mos("xmca", "pmos", "0.3u", "0.5u", 1, g="ib", strips=["a", "sa"]),
     mos("xmha", "pmos", "0.15u", "0.13u", 1, g="out", strips=["hyst", "sa"]), ntap()],
    [ntap()] + [pair[unit] for unit in PAIR[1]] + [ntap(),
     mos("xmcb", "pmos", "0.3u", "0.5u", 1, g="ib", strips=["b", "sb"]),
     mos("xmhb", "pmos", "0.15u", "0.13u", 1, g="hitn", strips=["hyst", "sb"]), ntap()],
    [ntap(),
     mos("xm16", "pmos", "64u", "1u", 4, d="tail3", g="pbias", s="vdd"),
     mos("xm7", "pmos", "96u", "1u", 6, d="tail2", g="pbias", s="vdd"), ntap(),
     mos("xm5", "pmos", "8u", "0.5u", 2, d="c", g="a", s="tail2"),
     mos("xm6", "pmos", "8u", "0.5u", 2, d="m", g="b", s="tail2"), ntap(),
     mos("xmt", "pmos", "32u", "1u", 8, d="tail", g="pbias", s="vdd"),
     mos("xmpd", "pmos", "16u", "1u", 4, d="pbias", g="pbias", s="vdd"), ntap()],
    [ntap(), stack_low, ntap(), stack_high, ntap()],
]

# horizontal places, flush right so that the last devices of each row sit by the spines
placed = []
for items in rows:
    x, well, row = 0.0, "none", []
    for item in items:
        x += GAP if item.well == well or not row else WELL_GAP
        row.append((item, x - item.body.left))
        x += item.body.width()
        well = item.well
    placed.append((x, row))
right = max(width for width, _ in placed)
placed = [[(item, dx + right - width) for item, dx in row] for width, row in placed]

# nets that leave their channel
channels = {}
for index, row in enumerate(placed):
    for item, dx in row:
        for _, _, net in item.pins:
            channels.setdefault(net, set()).add(index)
spined = [net for net, used in channels.items() if len(used) > 1]
quiet = [net for net in SPINE_ORDER if net is None or net in spined]
quiet += [net for net in spined if net not in quiet + FAST]
spines = [name for net in FAST if net in spined for name in (net, None)][:-1] + ["vdd"] + quiet
spine_x = {}
for index, net in enumerate(spines):
    if net:
        spine_x.setdefault(net, []).append(right + 2.0 + index * TRACK)

# rows, wells (one for each run of neighbours) and channels from the bottom up
tracks = []
wells = []
y = 0.0
for index, row in enumerate(placed):
    if index == ABOVE_CAP:
        y = max(y, CAP + 2.0)
    pins = {}
    height = 0.0
    previous = None
    for item, dx in row:
        dy = y - item.anchor.bottom
        place(top, item.cell, dx, dy)
        height = max(height, item.body.top + dy + 0.2)
        for px, py, net in item.pins:
            pins.setdefault(net, []).append((px + dx, py + dy))
        if item.well:
            area = item.anchor.moved(dx, dy).enlarged(0.5, 0.5)
            if wells and wells[-1][0] == (index, item.well) and previous == item.well:
                area += wells.pop()[1]
            wells.append(((index, item.well), area))
        previous = item.well

    # switch-to-cascode links on first metal just above the devices
    for net in LOCAL:
        points = pins.pop(net, [])
        if points:
            link = max(py for _, py in points) + 0.45
            rect(top, "m1", min(px for px, _ in points) - 0.08, link,
                 max(px for px, _ in points) + 0.08, link + 0.25)
        for px, py in points:
            rect(top, "m1", px - 0.08, py, px + 0.08, link + 0.25)

    # tracks by the left-edge rule: pins only enter from below, so nets never cross
    segments = {}
    for net, points in pins.items():
        xs = [p[0] for p in points]
        end = max(spine_x.get(net, xs))
        segments[net] = (min(xs) - 0.2, max(end + 0.2, min(xs) + 0.8))

    # fast nets take the lowest tracks, under a supply track that runs past all of them
    groups = [[net for net in segments if net not in FAST]]
    fast = [net for net in segments if net in FAST]
    if fast:
        shield = "vss" if "vss" in segments else "vdd"
        groups[0].remove(shield)
        segments[shield] = (min([segments[shield][0]] + [segments[net][0] for net in fast]),
                            max(end for _, end in segments.values()))
        groups = [fast, [shield]] + groups

    # the fast group needs no free track at its edges, which face the devices and the shield
    index_of = {}
    count = 0
    for group in groups:
        first = [net for net in SPACED if net in group]
        edge = 0 if group is fast else 1
        index_of.update({net: count + 2 * k + edge for k, net in enumerate(first)})
        ends = [float("inf")] * (2 * len(first) - 1 + 2 * edge if first else 0)
        for net in sorted(group, key=segments.get):
            if net not in index_of:
                free = [k for k, last in enumerate(ends) if last + TRACK <= segments[net][0]]
                k = free[0] if free else len(ends)
                ends[k:k + 1] = [segments[net][1]]
                index_of[net] = count + k
        count += len(ends)
    track_y = {net: height + 0.9 + k * TRACK for net, k in index_of.items()}
    for net, (left, end) in segments.items():
        tracks.append((net, track_y[net], left))
        rect(top, "m3", left, track_y[net] - 0.12, end, track_y[net] + 0.12)
        for x in spine_x.get(net, []):
            via(top, "via3", x, track_y[net])
    for net, points in pins.items():
        for px, py in points:
            rect(top, "m1", px - 0.145, py - 0.17, px + 0.145, py + 0.17)
            via(top, "via1", px, py)
            rect(top, "m2", px - 0.13, py - 0.15, px + 0.13, track_y[net] + 0.15)
            via(top, "via2", px, track_y[net])
    y = height + 0.9 + count * TRACK + 1.2

for _, box in wells:
    rect(top, "nwell", box.left, box.bottom, box.right, box.top)

for net, xs in spine_x.items():
    ys = [ty for name, ty, _ in tracks if name == net]
    for x in xs:
        rect(top, "m4", x - 0.12, min(ys) - 0.2, x + 0.12, max(ys) + 0.2)
    if net in ("vdd", "vss", "inp", "inm", "out", "ib"):
        top.shapes(layer("m4_text")).insert(pya.DText(net, pya.DTrans(xs[0], min(ys))))

# output filter capacitor over the lower rows: plate down to the vss tracks, top plate to vdo
cap = pcell("cmim", w="%gu" % CAP, l="%gu" % CAP)
place(top, cap, 0.6, 0.0)
assert tracks and all(left + 1.0 > CAP + 1.5 for net, _, left in tracks if net == "vdo")
drop = pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
for net, ty, left in tracks:
    # a vss track that starts right of the plate gets no drop, as its via4 would land on no Metal5
    x = left + 1.0
    if ty < CAP - 0.5 and (net == "vdo" or (net == "vss" and x < CAP)):
        via(top, "via3", x, ty)
        rect(top, "m4", x - 0.2, ty - 0.2, x + 0.2, ty + 0.2)
        if net == "vss":
            via(top, "via4", x, ty)
        else:
            place(top, drop, x, ty)
            rect(top, "topmetal1", CAP / 2, ty - 0.82, x + 0.82, ty + 0.82)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/disc.gds")

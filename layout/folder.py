"""Usage: folder.py OUT.gds [--image PNG]"""

import os
import statistics
import sys
from collections import defaultdict

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(kit, "python"), os.path.join(kit, "python/pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# sizes, equal to cells/folder.spice (um)
PAIR = dict(w=16, l=0.3, ng=2)
RDEG = dict(w=2.5, l=18.5)
TAIL_LOWER = dict(w=1, l=1, m=5)
TAIL_UPPER = dict(w=8, l=0.3, m=5)
SUM = dict(w=8, l=1, m=35, devices=5)
CG = dict(w=20, l=0.13, ng=2)
MIRROR = dict(w=2, l=0.4)

# floorplan
PAIRS = 5
SIGNS = [+1, -1, +1, -1, +1]
# mirror units: d diode, oN own and pN prev outputs of N units
MIRROR_ORDER = "d o4 o3 o2 p3 d o4 p2 p3 o1 p1 o3 p2 o4 d o3 o2 p3 o4 d".split()
PMOS_ORDER = "nt a b nt b a nt a cgp cgn b nt b a nt a b nt".split()

# routing
GAP = 0.8
TRACK = 0.3
SUPPLY = 2.0
SPACE = 0.8
MARGIN = 0.6
BAR = -0.46  # gate contacts, below the active

LAYERS = dict(poly=(5, 0), cont=(6, 0), m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0), m3=(30, 0),
              nwell=(31, 0), m2_label=(10, 25))

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("folder")


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(layer, x, y, count=1):
    pitch = 0.41
    for i in range(count):
        for j in range(count):
            cx, cy = x + (i - (count - 1) / 2) * pitch, y + (j - (count - 1) / 2) * pitch
            box(layer, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def width(net):
    return SUPPLY if net in ("vdd", "vss") else TRACK


def um(value):
    return f"{value:g}u"


# placement helpers
class Item:
    def __init__(self, cell, terminals, gates=()):
        self.cell = cell
        self.width, self.height = cell.dbbox().right, cell.dbbox().top
        self.terminals = terminals  # (x, y inside the metal, "up" or "down", net, stub width)
        self.gates = gates  # (finger boxes, net)
        self.x = self.y = 0


def shapes(cell, layer):
    found = set()
    for where in cell.begin_shapes_rec(layout.layer(*LAYERS[layer])).each():
        bounds = where.shape().dbbox().transformed(where.dtrans())
        found.add((round(bounds.left, 3), round(bounds.bottom, 3), round(bounds.right, 3), round(bounds.top, 3)))
    return sorted(found)


def mos(kind, w, l, ng, strips, gate):
    """A MOS of ng fingers; strips names the net of each source or drain strip from the left."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": um(w), "l": um(l), "ng": ng})
    height = w / ng
    bars = [s for s in shapes(cell, "m1") if s[3] - s[1] > height - 0.01]
    fingers = [s for s in shapes(cell, "poly") if s[1] < 0 and s[3] > height]
    assert len(bars) == ng + 1 == len(strips) and len(fingers) == ng, (kind, w, l, ng)
    terminals = [((left + right) / 2, height - 0.1, "up", net, 0.16) for (left, _, right, _), net in zip(bars, strips)]
    return Item(cell, terminals, [(fingers, gate)])


def nmos(w, l, ng, strips, gate):
    return mos("nmos", w, l, ng, strips, gate)


def pmos(w, l, ng, strips, gate):
    return mos("pmos", w, l, ng, strips, gate)


def dummy(w, l):
    return nmos(w, l, 1, ["vss", "vss"], "vss")


def tap(kind):
    cell = layout.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
    return Item(cell, [(0.5, 0.5, "up", "vdd" if kind == "ntap1" else "vss", 0.3)])


def resistor(w, l, top_net, bottom_net):
    cell = layout.create_cell("rppd", "SG13_dev", {"w": um(w), "l": um(l), "b": 0})
    item = Item(cell, [(w / 2, l + 0.28, "up", top_net, 0.3), (w / 2, -0.28, "down", bottom_net, 0.3)])
    item.width = w
    return item


def alternate(first, second, fingers):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


# rows, each a list of groups with taps between them
def mirror_array(side):
    names = {"d": f"dio_{side}", **{f"o{k}": f"own{k}{side}" for k in range(1, 5)}, **{f"p{k}": f"prev{k}{side}" for k in range(1, 4)}}
    units = [nmos(MIRROR["w"], MIRROR["l"], 1, ["vss", names[unit]], f"dio_{side}") for unit in MIRROR_ORDER]
    return [dummy(MIRROR["w"], MIRROR["l"]), *units, dummy(MIRROR["w"], MIRROR["l"])]


def pair(index):
    half, finger = PAIR["ng"] // 2, PAIR["w"] / PAIR["ng"]
    drain_a, drain_b = ("sum_n", "sum_p") if SIGNS[index] > 0 else ("sum_p", "sum_n")
    source_a, source_b = f"src{index}a", f"src{index}b"
    return [dummy(finger, PAIR["l"]),
            nmos(finger * half, PAIR["l"], half, alternate(source_a, drain_a, half), f"in{index}p"),
            nmos(PAIR["w"], PAIR["l"], PAIR["ng"], alternate(source_b, drain_b, PAIR["ng"]), f"in{index}n"),
            nmos(finger * half, PAIR["l"], half, alternate(drain_a, source_a, half), f"in{index}p"),
            dummy(finger, PAIR["l"])]


def tail_upper(index):
    fingers = TAIL_UPPER["m"]
    return [nmos(TAIL_UPPER["w"] * fingers, TAIL_UPPER["l"], fingers, alternate(f"src{index}a", f"mid{index}a", fingers), "vbn_tail"),
            resistor(RDEG["w"], RDEG["l"], f"src{index}a", f"src{index}b"),
            nmos(TAIL_UPPER["w"] * fingers, TAIL_UPPER["l"], fingers, alternate(f"mid{index}b", f"src{index}b", fingers), "vbn_tail")]


def tail_lower(index):
    fingers = TAIL_LOWER["m"]
    return [nmos(TAIL_LOWER["w"] * fingers, TAIL_LOWER["l"], fingers, alternate("vss", f"mid{index}a", fingers), "vbn_tail"),
            nmos(TAIL_LOWER["w"] * fingers, TAIL_LOWER["l"], fingers, alternate(f"mid{index}b", "vss", fingers), "vbn_tail")]


def pmos_groups():
    fingers = SUM["m"] // SUM["devices"]
    assert fingers * SUM["devices"] == SUM["m"]
    groups = [[]]
    for name in PMOS_ORDER[1:]:
        if name == "nt":
            groups.append([])
        elif name in ("a", "b"):
            net = "sum_p" if name == "a" else "sum_n"
            groups[-1].append(pmos(SUM["w"] * fingers, SUM["l"], fingers, alternate("vdd", net, fingers), "vbp_sum"))
        else:
            side = name[-1]
            groups[-1].append(pmos(CG["w"], CG["l"], CG["ng"], alternate(f"sum_{side}", f"dio_{side}", CG["ng"]), "vbp_cg"))
    return [group for group in groups if group]


def place(kind, groups):
    items = [tap(kind)]
    for group in groups:
        items += group + [tap(kind)]
    x = 0
    for item, following in zip(items, items[1:] + [None]):
        item.x = x
        resistive = "rppd" in item.cell.name or (following and "rppd" in following.cell.name)
        x += item.width + (1.5 if resistive else GAP)
    for item in items:
        item.x -= (x - GAP) / 2
    return items


rows = [place("ptap1", [mirror_array("p"), mirror_array("n")]),
        place("ptap1", [tail_lower(index) for index in range(PAIRS)]),
        place("ptap1", [tail_upper(index) for index in range(PAIRS)]),
        place("ptap1", [pair(index) for index in range(PAIRS)]),
        place("ntap1", pmos_groups())]


# routing: every row has a channel of Metal2 tracks below (gates) and above (sources and drains);
# a net in more than one channel gets a Metal3 column
pins = defaultdict(list)  # (net, channel): x
for row, items in enumerate(rows):
    for item in items:
        for x, _, direction, net, _ in item.terminals:
            pins[net, 2 * row + (direction == "up")].append(item.x + x)
        for fingers, net in item.gates:
            pins[net, 2 * row].append(item.x + (fingers[0][0] + fingers[-1][2]) / 2)

channels = defaultdict(set)
for net, channel in pins:
    channels[net].add(channel)

columns = {}
for net in sorted(channels, key=lambda net: (-len(channels[net]), net)):
    if len(channels[net]) < 2:
        continue
    low, high = min(channels[net]), max(channels[net])
    wanted = statistics.median(x for (name, _), xs in pins.items() if name == net for x in xs)
    for step in range(4000):
        x = round(wanted + (step // 2) * 0.05 * (1 if step % 2 else -1), 3)
        if all(abs(x - other) >= (width(net) + width(name)) / 2 + SPACE or high < lo or hi < low
               for name, (other, lo, hi) in columns.items()):
            columns[net] = (x, low, high)
            break
    for channel in channels[net]:
        pins[net, channel].append(x)

levels = defaultdict(list)  # channel: [(nets, width, [(left, right)])]
track_level = {}
for (net, channel), xs in sorted(pins.items(), key=lambda item: (item[0][0] not in ("vdd", "vss"), min(item[1]))):
    left, right = min(xs) - 0.3, max(xs) + 0.3
    if right - left < 1.0:
        left, right = (left + right) / 2 - 0.5, (left + right) / 2 + 0.5
    for index, (nets, size, spans) in enumerate(levels[channel]):
        if size == width(net) and all(right + SPACE <= a or b + SPACE <= left for a, b in spans):
            break
    else:
        index = len(levels[channel])
        levels[channel].append(([], width(net), []))
    levels[channel][index][0].append(net)
    levels[channel][index][2].append((left, right))
    track_level[net, channel] = (index, left, right)


# stacking: channel, gate bars, row, channel
track_y = {}
y = 0.0
for row, items in enumerate(rows):
    for channel in (2 * row, 2 * row + 1):
        if channel % 2:
            y = rows[row][0].y + max(item.height for item in items) + 0.4
        y += MARGIN
        offsets = []
        for nets, size, _ in levels[channel]:
            offsets.append(y + size / 2)
            y += size + SPACE
        y += MARGIN - SPACE
        for (net, which), (index, _, _) in track_level.items():
            if which == channel:
                track_y[net, channel] = offsets[index]
        if channel % 2 == 0:
            baseline = y + 0.9
            for item in items:
                item.y = baseline


# drawing
for row, items in enumerate(rows):
    for item in items:
        top.insert(pya.DCellInstArray(item.cell.cell_index(), pya.DTrans(item.x, item.y)))
        for fingers, net in item.gates:
            half = max(fingers[0][2] - fingers[0][0], 0.3) / 2
            centres = [item.x + (left + right) / 2 for left, _, right, _ in fingers]
            box("poly", centres[0] - half, item.y - 0.18, centres[-1] + half, item.y - 0.62)
            for centre in centres:
                box("cont", centre - 0.08, item.y + BAR - 0.08, centre + 0.08, item.y + BAR + 0.08)
            box("m1", centres[0] - 0.13, item.y + BAR - 0.13, centres[-1] + 0.13, item.y + BAR + 0.13)
            item.terminals.append(((centres[0] + centres[-1]) / 2 - item.x, BAR, "down", net, 0.26))
        for x, inside, direction, net, size in item.terminals:
            x, inside = item.x + x, item.y + inside
            level = track_y[net, 2 * row + (direction == "up")]
            box("m1", x - size / 2, inside, x + size / 2, level)
            box("m1", x - 0.145, level - 0.145, x + 0.145, level + 0.145)
            via("via1", x, level)

for (net, channel), (_, left, right) in track_level.items():
    level, half = track_y[net, channel], width(net) / 2
    box("m2", left, level - half, right, level + half)

for net, (x, low, high) in columns.items():
    ys = [track_y[net, channel] for channel in channels[net]]
    half = width(net) / 2
    box("m3", x - half, min(ys) - half - 0.1, x + half, max(ys) + half + 0.1)
    for level in ys:
        via("via2", x, level, 2 if net in ("vdd", "vss") else 1)

pmos_row = rows[-1]
box("nwell", pmos_row[0].x - 0.5, pmos_row[0].y - 0.5, pmos_row[-1].x + pmos_row[-1].width + 0.5,
    pmos_row[0].y + max(item.height for item in pmos_row))

# port labels on Metal2
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "folder.spice")) as netlist:
    text = netlist.read().replace("\n+", " ")
ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt folder"))
for port in ports:
    channel = min(channel for net, channel in track_level if net == port)
    _, left, _ = track_level[port, channel]
    top.shapes(layout.layer(*LAYERS["m2_label"])).insert(pya.DText(port, left + 0.2, track_y[port, channel]))


def image(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    out = sys.argv[1]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    if "--image" in sys.argv:
        image(out, sys.argv[sys.argv.index("--image") + 1])

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, Drawing  # noqa: E402

# floorplan: the core at the origin, a strap channel over it, the other blocks in one row above, and
# the zero-TC sink over the row's short blocks, left of the output block
CHANNEL_Y = 78.0
ROW_Y = 92.0
ZTC_Y = 128.7
PLACES = {
    "dartrim_core": (0.0, 0.0),
    "dartrim_ctl": (0.0, ROW_Y),
    "dartrim_bias": (12.7, ROW_Y),
    "dartrim_start": (46.2, ROW_Y),
    "dartrim_out": (84.0, ROW_Y),
    "dartrim_ztc": (0.0, ZTC_Y),
}
EDGE_X = 0.0
SPINE_GAP = 0.8

# straps into the core's own buses and gates, in core coordinates
CORE_TAPS = {
    "vbp": [(88.0, 63.84, "metal2")],
    "vbpc": [(115.0, 50.84, "metal2")],
    "vbnc": [(30.0, 71.22, "metal2")],
    "vbn": [(70.0, 59.84, "metal2"), (100.0, 48.6, "metal3")],
    "en_buf": [(79.14, 65.4, "metal1")],
    "enb": [(73.24, 61.4, "metal1")],
}
CORE_VDD = [(85.0, 75.0), (108.0, 75.0), (125.0, 75.0), (135.0, 75.0)]
CORE_VSS = [(10.0, 1.0), (30.0, 1.0), (60.0, 1.0), (90.0, 1.0)]

# block ports that join at the top level; the core's en and enb come from the buffer
NETS = ["vbp", "vbpc", "vbnc", "vbnc2", "vbn", "en_buf", "enb"]
PORT_NET = {"en": "en_buf"}
ZTC_PINS = ["zen", "tz0", "tz1", "tz2", "tz3", "isnkz"]
TRACK_PITCH = 1.6
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.4
VDD_RAIL_Y = 75.0
RAIL_WIDTH = 2.0
# two rows of topvia1 inside a stripe's enclosure, which metal5's minimum-cut rule asks of a via onto
# a strap this wide when the stripe is narrow
STRAP_WIDTH = 2.6

drawing = Drawing("dartrim")
rect, via, label = drawing.rect, drawing.via, drawing.label


def read_block(name):
    source = db.Layout()
    source.read(f"build/gds/{name}.gds")
    cell = drawing.layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def pads(cell, origin, metal="metal3"):
    # each port's pad centre from the block's own labels
    found = {}
    texts = cell.shapes(drawing.layout.layer(LAYERS[metal][0], 25))
    for shape in texts.each():
        if shape.is_text():
            text = shape.dtext
            found[text.string] = (origin[0] + text.x, origin[1] + text.y)
    return found


blocks = {}
for name, origin in PLACES.items():
    cell = read_block(name)
    drawing.place(cell, *origin)
    blocks[name] = (cell, origin)

# connection points of each net: (x, y, layer) on the core's buses, or block pads on metal3
points = {net: [] for net in NETS}
for net, taps in CORE_TAPS.items():
    points[net] += [(x, y, layer) for x, y, layer in taps]
vdd_pads, vss_pads, ztc_vss = [], [], []
for name, (cell, origin) in blocks.items():
    if name == "dartrim_core":
        continue
    for port, (x, y) in pads(cell, origin).items():
        net = PORT_NET.get(port, port) if name != "dartrim_ctl" else port
        if net == "vdd":
            vdd_pads.append((x, y))
        elif net == "vss":
            (ztc_vss if name == "dartrim_ztc" else vss_pads).append((x, y))
        elif net in points:
            points[net].append((x, y, "metal3"))
ctl_pads = pads(*blocks["dartrim_ctl"])

# channel tracks on metal3, one a net, joined by metal4 stubs from each point
stubs = []
for index, net in enumerate(NETS):
    track_y = CHANNEL_Y + 1.0 + TRACK_PITCH * index
    xs = [x for x, _, _ in points[net]]
    rect("metal3", min(xs) - 0.3, track_y - TRACK_WIDTH / 2, max(xs) + 0.3, track_y + TRACK_WIDTH / 2)
    for x, y, layer in points[net]:
        via(x, y, layer, "metal4")
        rect("metal4", x - STUB_WIDTH / 2, min(y, track_y), x + STUB_WIDTH / 2, max(y, track_y))
        stubs.append((net, x, min(y, track_y), max(y, track_y)))

    # stubs of one net closer than a via pitch share one via to the track
    landed = []
    for x in sorted(xs):
        if landed and x - landed[-1][-1] < 1.2:
            landed[-1].append(x)
        else:
            landed.append([x])
    for group in landed:
        via(sum(group) / len(group), track_y, "metal3", "metal4")
        rect("metal4", group[0] - STUB_WIDTH / 2, track_y - 0.2, group[-1] + STUB_WIDTH / 2, track_y + 0.2)

# power straps on metal5 across the whole macro, so that a vertical stripe of a chip's grid at any
# offset lands on both nets; the right edge follows the block that reaches furthest
spine_x = max(origin[0] + cell.dbbox().right for cell, origin in blocks.values()) + SPINE_GAP
right_x = spine_x + RAIL_WIDTH
pad_y = sum(y for _, y in vss_pads) / len(vss_pads)
vss_straps = [STRAP_WIDTH / 2, pad_y]

# vdd strap over the core's vdd band, each block dropping onto it on metal4
drawing.pin("vdd", "metal5", EDGE_X, VDD_RAIL_Y - STRAP_WIDTH / 2, right_x, VDD_RAIL_Y + STRAP_WIDTH / 2)
for x, y in CORE_VDD:
    via(x, y, "metal1", "metal5")
for x, y in vdd_pads:
    via(x, y, "metal3", "metal4")
    via(x, VDD_RAIL_Y, "metal4", "metal5")
    rect("metal4", x - STUB_WIDTH / 2, VDD_RAIL_Y, x + STUB_WIDTH / 2, y)
    stubs.append(("vdd", x, VDD_RAIL_Y, y))

# vss straps under the core and along the row's pads, joined by a metal4 spine on the right edge
# that passes under the vdd strap
for strap_y in vss_straps:
    drawing.pin("vss", "metal5", EDGE_X, strap_y - STRAP_WIDTH / 2, right_x, strap_y + STRAP_WIDTH / 2)
rect("metal4", spine_x, 0.0, right_x, pad_y + STRAP_WIDTH / 2)
for strap_y in vss_straps:
    for column in range(3):
        for row in range(3):
            via(spine_x + 0.4 + 0.6 * column, strap_y - 0.6 + 0.6 * row, "metal4", "metal5")
for x, y in CORE_VSS:
    via(x, y, "metal1", "metal5")
for x, y in vss_pads + ztc_vss:
    via(x, y, "metal3", "metal5")
for x, y in ztc_vss:
    rect("metal5", x - RAIL_WIDTH / 2, pad_y, x + RAIL_WIDTH / 2, y + 0.5)

# trim pins on the bottom edge, from the gate contacts that the core labels
core_gates = pads(*blocks["dartrim_core"], metal="metal1")
for bit in range(5):
    x, y = core_gates[f"trim{bit}"]
    via(x, y, "metal1", "metal4")
    rect("metal4", x - STUB_WIDTH / 2, 0.0, x + STUB_WIDTH / 2, y)
    stubs.append((f"trim{bit}", x, 0.0, y))
    label(f"trim{bit}", "metal4", x, 0.5)

# output pins, and the zero-TC sink's enable and trim pins, on the top edge
top_y = max(origin[1] + cell.dbbox().top for cell, origin in blocks.values())
top_pins = [(port, xy) for port, xy in pads(*blocks["dartrim_out"]).items() if port.startswith("is")]
top_pins += [(port, xy) for port, xy in pads(*blocks["dartrim_ztc"]).items() if port in ZTC_PINS]
for port, (x, y) in top_pins:
    via(x, y, "metal3", "metal4")
    rect("metal4", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, top_y)
    stubs.append((port, x, y, top_y))
    label(port, "metal4", x, top_y - 0.5)

# enable pin on the left edge
en_x, en_y = ctl_pads["en"]
rect("metal3", EDGE_X, en_y - 0.3, en_x, en_y + 0.3)
label("en", "metal3", EDGE_X + 0.3, en_y)

# metal4 stubs of different nets must keep their spacing; the floorplan is mended, not the check
for index, (net, x, low, high) in enumerate(stubs):
    for other, x2, low2, high2 in stubs[index + 1:]:
        if net != other and abs(x - x2) < STUB_WIDTH + 0.5 and low < high2 + 0.5 and low2 < high + 0.5:
            raise SystemExit(f"metal4 stubs of {net} at x {x} and {other} at x {x2} collide")

drawing.write()

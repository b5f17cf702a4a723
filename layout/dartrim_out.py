import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

# floorplan origins
PX, PY = 1.4, 2.0
CX = 41.8
NX, NY = 1.4, 27.9
PD_X, PD_Y = 50.66, 28.6
WELL_TOP = 26.22
WIDTH, HEIGHT = 52.7, 73.5

drawing = Drawing("dartrim_out")
rect, place, device = drawing.rect, drawing.place, drawing.device
via, gate_contact, finger = drawing.via, drawing.gate_contact, drawing.finger

# one pattern for both mirrors: 0 and 1 for the outputs, r for the sink reference
pattern = ["dummy", "0", "1", "r", "r", "1", "0", "dummy"]
pmos_x = [PX + 5.0 * k for k in range(8)]
nmos_x = [NX + 6.0 * k for k in range(8)]


def gate_side(xs, k, width):
    # dummies take their gate contacts on the outer side, every other finger on its left
    return xs[k] + width + 0.4 if k == 7 else xs[k] - 0.4


def stub(gate_x, k, y1, y2):
    # poly from the gate's end cap out to its contact
    left = gate_x - 0.3 if k == 7 else gate_x - 0.2
    rect("poly", left, y1, left + 0.5, y2)


# pmos copies of m4
for k, x in enumerate(pmos_x):
    finger("pmosHV", 4, 20, x, PY)
    gate_x = gate_side(pmos_x, k, 4)
    stub(gate_x, k, PY + 8.34, PY + 12.34)
    gate_contact(gate_x, PY + 10.34)
    if pattern[k] == "dummy":
        outer = x - 0.55 if k == 0 else x + 4.25
        rect("metal1", outer, 0.65, outer + 0.3, 25.57)
        rect("metal1", min(outer, x), PY + 20.45, max(outer + 0.3, x + 4), PY + 20.61)
    else:
        via(gate_x, PY + 10.34, "metal1", "metal2")
rect("psd", pmos_x[0] - 0.4, PY - 0.18, pmos_x[7] + 4.4, PY + 20.86)
rect("metal1", pmos_x[0] - 0.55, 1.3, pmos_x[7] + 4.55, PY + 0.23)
rect("metal2", pmos_x[1] - 0.55, PY + 10.19, pmos_x[6] - 0.25, PY + 10.49)

# drains up to their buses, each bus turning down to its cascode
cascode_y = {"0": PY, "1": PY + 5.66, "r": PY + 11.32}
bus = {"r": (23.1, 0.8), "1": (23.7, 1.6), "0": (24.3, 2.4)}
for k, x in enumerate(pmos_x):
    if pattern[k] != "dummy":
        bus_y, _ = bus[pattern[k]]
        rect("metal1", x + 1.85, PY + 20.41, x + 2.15, bus_y + 0.105)
        via(x + 2, bus_y, "metal1", "metal2")
for net, (bus_y, turn) in bus.items():
    first = pmos_x[pattern.index(net)] + 2
    rect("metal2", first - 0.15, bus_y - 0.15, CX + turn + 0.15, bus_y + 0.15)
    top_source = cascode_y[net] + 4.91
    rect("metal2", CX + turn - 0.15, top_source, CX + turn + 0.15, bus_y + 0.15)
    via(CX + turn, top_source, "metal1", "metal2")

# cascodes stacked beside the mirror, gates on the right
drain_x = {"0": 6.8, "1": 5.4, "r": 4.0}
for net, y in cascode_y.items():
    place(device("pmosHV", w="16u", l="2u", ng=2), CX + 8, y, 1)
    rect("metal1", CX - 0.5, y + 0.07, CX - 0.2, y + 4.99)
    rect("metal1", CX - 0.5, y + 0.07, CX + 0.3, y + 0.23)
    rect("metal1", CX - 0.5, y + 4.83, CX + 0.3, y + 4.99)
    rect("poly", CX + 8.1, y + 0.34, CX + 8.6, y + 4.72)
    gate_contact(CX + 8.4, y + 2.53)
    via(CX + drain_x[net], y + 2.53, "metal1", "metal3")
rect("psd", CX - 0.4, PY - 0.18, CX + 8.4, cascode_y["r"] + 5.24)
rect("metal1", CX + 8.25, cascode_y["0"] + 1.9, CX + 8.55, cascode_y["r"] + 3.16)

# outputs of the sources up to the top edge, vbns up to the sink gates
rect("metal3", CX + 6.65, cascode_y["0"] + 2.53, CX + 6.95, 72.75)
rect("metal3", CX + 5.25, cascode_y["1"] + 2.53, CX + 5.55, 72.75)
VBNS_X = CX + 4.0
rect("metal3", VBNS_X - 0.15, cascode_y["r"] + 2.53, VBNS_X + 0.15, NY + 20.49)

# well ties and well
for tie_y in (0.62, 24.6):
    place(device("ntap1", w=f"{51.0 - 1.24:.2f}u", l="1u"), 0.62, tie_y)
rect("nwell", 0, 0, 51.0, WELL_TOP)

# sink mirror under its cascodes
for k, x in enumerate(nmos_x):
    finger("nmosHV", 5, 40, x, NY)
    finger("nmosHV", 5, 2, x, NY + 40.38)
    gate_x = gate_side(nmos_x, k, 5)
    stub(gate_x, k, NY + 18.34, NY + 22.34)
    stub(gate_x, k, NY + 40.72, NY + 42.72)
    gate_contact(gate_x, NY + 20.34)
    gate_contact(gate_x, NY + 41.72)
    if pattern[k] == "dummy":
        outer = x - 0.55 if k == 0 else x + 5.25
        rect("metal1", outer, 26.93, outer + 0.3, 72.9)
        for row in (40.45, 42.83):
            rect("metal1", min(outer, x), NY + row, max(outer + 0.3, x + 5), NY + row + 0.16)
    else:
        via(gate_x, NY + 20.34, "metal1", "metal2")
        via(gate_x, NY + 41.72, "metal1", "metal2")
rect("metal1", nmos_x[0] - 0.55, 27.3, nmos_x[7] + 5.55, NY + 0.23)

# mid nodes: nr bridged, n1 and n0 on metal2
MID = NY + 40.53
rect("metal1", nmos_x[3] + 5, MID - 0.08, nmos_x[4], MID + 0.08)
for k in (1, 2, 5, 6):
    via(nmos_x[k] + 2.5, MID, "metal1", "metal2")
rect("metal2", nmos_x[2] + 2.35, MID - 0.15, nmos_x[5] + 2.65, MID + 0.15)
rect("metal2", nmos_x[1] + 2.35, MID - 0.73, nmos_x[6] + 2.65, MID - 0.43)
for k in (1, 6):
    rect("metal2", nmos_x[k] + 2.35, MID - 0.73, nmos_x[k] + 2.65, MID)

# gate buses
rect("metal2", nmos_x[1] - 0.55, NY + 20.19, VBNS_X + 0.15, NY + 20.49)
via(VBNS_X, NY + 20.34, "metal2", "metal3")
rect("metal2", 0.55, NY + 41.57, nmos_x[6] - 0.25, NY + 41.87)

# drains: vbns bridged and down to the gate bus, isnk0 on metal2, isnk1 on metal3
TOP = NY + 42.91
rect("metal1", nmos_x[3] + 5, TOP - 0.08, nmos_x[4], TOP + 0.08)
via(nmos_x[4] - 0.5, TOP, "metal1", "metal3")
rect("metal3", nmos_x[4] - 0.65, NY + 20.34, nmos_x[4] - 0.35, TOP)
via(nmos_x[4] - 0.5, NY + 20.34, "metal2", "metal3")
for k, reach in ((1, 71.4), (6, 71.4), (2, 72.0), (5, 72.0)):
    rect("metal1", nmos_x[k] + 2.35, TOP - 0.08, nmos_x[k] + 2.65, reach + 0.105)
    via(nmos_x[k] + 2.5, reach, "metal1", "metal2" if reach < 72 else "metal3")
rect("metal2", nmos_x[1] + 2.35, 71.25, nmos_x[6] + 2.65, 71.55)
rect("metal3", nmos_x[2] + 2.35, 71.85, nmos_x[5] + 2.65, 72.15)

# substrate ties between the well and the sinks, and over the sinks under the top pads
place(device("ptap1", w="52.0u", l="0.78u"), 0.3, 26.84)
place(device("ptap1", w="49.2u", l="0.78u"), 0.3, 72.45)

# vbns power-down switch
place(device("nmosHV", w="1u", l="1u", ng=1), PD_X, PD_Y)
rect("metal1", PD_X + 0.07, 27.3, PD_X + 0.23, PD_Y + 1.0)
via(PD_X + 1.53, PD_Y + 0.5, "metal1", "metal2")
rect("metal2", VBNS_X - 0.15, PD_Y + 0.35, PD_X + 1.68, PD_Y + 0.65)
via(VBNS_X, PD_Y + 0.5, "metal2", "metal3")
rect("poly", PD_X + 0.34, PD_Y + 1.06, PD_X + 1.34, PD_Y + 1.86)
gate_contact(PD_X + 0.84, PD_Y + 1.56, rows=1)
rect("metal1", PD_X + 0.6, PD_Y + 1.46, PD_X + 1.1, PD_Y + 2.36)

rect("thickox", 0, 0, WIDTH, HEIGHT)

# pads, bottom edge
bottom = {"vbnc2": 0.7, "vdd": 5.0, "en": 9.0, "vss": 13.0, "vbp": 21.0, "vbpc": 47.0, "enb": PD_X + 0.84}
top = {"isnk1": 24.9, "isnk0": 39.9, "isrc1": 44.0, "isrc0": 51.0}
for net, x in bottom.items():
    drawing.pad(net, x, 0.9)
for net, x in top.items():
    drawing.pad(net, x, 72.6)

# bottom pads up to their nets
rect("metal3", 0.55, 0.9, 0.85, NY + 41.72)
via(0.7, NY + 41.72, "metal2", "metal3")
via(5.0, 1.1, "metal1", "metal3")
rect("metal3", 12.85, 0.9, 13.15, 27.23)
via(13.0, 27.23, "metal1", "metal3")
rect("metal3", 20.85, 0.9, 21.15, PY + 10.34)
via(21.0, PY + 10.34, "metal2", "metal3")
rect("metal3", 47.0, 0.75, CX + 8.55, 1.05)
rect("metal3", CX + 8.25, 0.75, CX + 8.55, cascode_y["0"] + 2.53)
via(CX + 8.4, cascode_y["0"] + 2.53, "metal1", "metal3")
enb_x = bottom["enb"]
rect("metal3", enb_x - 0.15, 0.9, enb_x + 0.15, PD_Y + 2.1)
via(enb_x, PD_Y + 2.1, "metal1", "metal3")

# top pads down to their nets
rect("metal3", 39.75, 71.4, 40.05, 72.0)
via(39.9, 71.4, "metal2", "metal3")
rect("metal3", 44.0, 72.45, CX + 5.55, 72.75)
rect("metal3", CX + 6.65, 72.45, 51.0, 72.75)

drawing.write()

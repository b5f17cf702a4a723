import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

drawing = Drawing("dartrim_bias")
rect, place, device = drawing.rect, drawing.place, drawing.device
via, gate_contact, contact_column = drawing.via, drawing.gate_contact, drawing.contact_column
mos, tab = drawing.mos, drawing.tab

# floorplan: devices lie with their gates along x, source on the left end
X = 3.4
PAD_Y = 0.6
PAD = {"vdd": 0.8, "vss": 4.0, "enb": 8.44, "en": 11.6, "vbp": 14.8, "vbnc": 24.5, "vbnc2": 27.7, "vbpc": 30.9}
RIGHT = PAD["vbpc"] + 0.6
WELL_Y, TOP = 17.0, 33.3
WELL_RIGHT = 26.2


def column(net, top):
    x = PAD[net]
    rect("metal2", x - 0.15, PAD_Y, x + 0.15, top)
    return x


def stub(x1, x2, y, half=0.15):
    rect("metal1", x1, y - half, x2, y + half)


# pads
for net, x in PAD.items():
    drawing.pad(net, x, PAD_Y)
    via(x, PAD_Y, "metal1" if net == "vss" else "metal2", "metal3")

# substrate tie row under the pads
place(device("ptap1", w=f"{RIGHT - 0.3:.2f}u", l="0.78u"), 0.3, 0.35)

# qb, its ring tied on both sides
QX, QY = 3.55, 5.0
place(drawing.kit_cell("npn13G2"), QX, QY)
for side in (-2.9, 2.9):
    contact_column(QX + side, QY - 3.0, QY + 3.45)
rect("metal1", 0.3, 0.44, 1.0, 15.45)
rect("metal1", QX + 2.55, 0.44, QX + 3.25, QY + 3.5)
rect("metal1", QX - 0.925, QY - 1.26, QX - 0.6, QY + 1.25)
rect("metal2", PAD["vss"] - 0.15, PAD_Y, PAD["vss"] + 0.15, QY - 0.6)
rect("metal1", X, QY + 1.0, X + 0.3, 10.0)

# power-down switches of vbnc and vbnc2, gates bridged
PD_X = 7.6
for y, net in ((2.6, "vbnc2"), (4.8, "vbnc")):
    source, drain = mos("nmosHV", 1, 1, PD_X, y)
    stub(QX + 2.55, source + 0.08, y + 0.5)
    stub(drain - 0.08, PAD[net] + 0.15, y + 0.5)
    via(PAD[net], y + 0.5, "metal1", "metal2")
rect("poly", PD_X + 0.59, 3.7, PD_X + 1.09, 4.7)
gate_contact(PD_X + 0.84, 4.2, rows=1)
rect("metal1", PD_X + 0.64, 4.0, PD_X + 1.04, 4.4)
via(column("enb", 4.2), 4.2, "metal1", "metal2")
rect("thickox", PD_X - 0.5, 2.0, PD_X + 2.2, 6.5)

# vbnc diode over qb
source, drain = mos("nmosHV", 1, 18, X, 9.6)
gate_y = tab(drain - 0.85, 10.6 + 0.18)
stub(drain - 0.98, drain + 0.08, gate_y, 0.08)
rect("metal1", drain - 0.08, 10.0, drain + 0.08, gate_y + 0.08)
stub(drain - 0.08, PAD["vbnc"] + 0.15, 10.1)
via(PAD["vbnc"], 10.1, "metal1", "metal2")

# vbnc2 diode and the vbpc copy, gates bridged near their drains
for y in (12.6, 14.8):
    source, drain = mos("nmosHV", 1, 24, X, y)
    stub(0.3, source + 0.08, y + 0.5)
rect("poly", drain - 0.83, 13.7, drain - 0.33, 14.7)
gate_contact(drain - 0.58, 14.2, rows=1)
stub(drain - 0.71, drain + 0.08, 14.2, 0.11)
rect("metal1", drain - 0.08, 13.5, drain + 0.08, 14.28)
via(column("vbnc2", 23.6), 14.2, "metal1", "metal2")
stub(drain - 0.08, PAD["vbpc"] + 0.15, 15.3)
via(PAD["vbpc"], 15.3, "metal1", "metal2")
rect("thickox", X - 0.4, 9.2, drain + 0.5, WELL_Y + 0.2)

# n-well: vdd bus on the left, tie row on top
rect("nwell", 0, WELL_Y, WELL_RIGHT, TOP)
rect("thickox", 0, WELL_Y, WELL_RIGHT, TOP)
place(device("ntap1", w="24.8u", l="1u"), 0.7, 31.6)
rect("metal1", 0.55, 18.0, 1.05, 32.6)
via(column("vdd", 18.3), 18.3, "metal1", "metal2")

# vbpc power-down switch
source, drain = mos("pmosHV", 1, 1, PAD["en"] - 0.84, 17.8)
stub(0.55, source + 0.08, 18.3)
stub(drain - 0.08, PAD["vbpc"] + 0.15, 18.3)
via(column("vbpc", 18.3), 18.3, "metal1", "metal2")
gate_y = tab(PAD["en"], 17.8 - 0.18, low=True)
rect("metal1", PAD["en"] - 0.2, gate_y - 0.2, PAD["en"] + 0.2, gate_y + 0.2)
via(column("en", gate_y), gate_y, "metal1", "metal2")
rect("psd", source - 0.33, 19.0, drain + 0.33, 19.6)

# vbpc diode, its drain dropped onto the switch's drain
source, drain = mos("pmosHV", 1, 21, X, 19.8)
stub(0.55, source + 0.08, 20.3)
gate_y = tab(drain - 0.85, 19.8 - 0.18, low=True)
stub(drain - 0.98, drain + 0.08, gate_y, 0.08)
rect("metal1", drain - 0.08, 18.3, drain + 0.08, 19.8)

# vbp copies into vbnc2 and vbnc, gates bridged at the vbp column
for y, net in ((21.6, "vbnc2"), (26.8, "vbnc")):
    source, drain = mos("pmosHV", 4, 20, X, y)
    stub(0.55, source + 0.08, y + 2.0, 0.2)
    stub(drain - 0.08, PAD[net] + 0.15, y + 2.0, 0.2)
    via(PAD[net], y + 2.0, "metal1", "metal2")
column("vbnc", 28.8)
rect("poly", PAD["vbp"] - 0.25, 25.7, PAD["vbp"] + 0.25, 26.7)
gate_contact(PAD["vbp"], 26.2, rows=1)
rect("metal1", PAD["vbp"] - 0.2, 26.0, PAD["vbp"] + 0.2, 26.4)
via(column("vbp", 26.2), 26.2, "metal1", "metal2")

drawing.write()

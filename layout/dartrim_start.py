import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import NPN_PITCH, Drawing  # noqa: E402

drawing = Drawing("dartrim_start")
rect, place, device, label = drawing.rect, drawing.place, drawing.device, drawing.label
via, gate_contact, contact_column = drawing.via, drawing.gate_contact, drawing.contact_column
mos, tab = drawing.mos, drawing.tab

# floorplan: devices lie with their gates along x; the npn cells in two rows of three
ARRAY_X, ARRAY_Y = 0.7, 1.5
SENSE_X, SENSE_Y = 1.5, 16.5
ROW_X = 4.4
KICK_Y = 28.2
WELL_Y, TOP, RIGHT = 29.4, 35.7, 32.4
PAD_Y = 0.6
PAD = {"vdd": 0.8, "vbp": 5.5, "vbn": 9.0, "vss": 13.0, "enb": 27.44, "en": 30.64}


def stub(x1, x2, y, half=0.15):
    rect("metal1", x1, y - half, x2, y + half)


def rise(x, y1, y2):
    rect("metal1", x - 0.08, y1, x + 0.08, y2)


def column(net, top):
    # pad net up on metal3, then down to metal1
    x = PAD[net]
    rect("metal3", x - 0.15, PAD_Y, x + 0.15, top)
    via(x, top, "metal1", "metal3")
    return x


# pads
for net, x in PAD.items():
    drawing.pad(net, x, PAD_Y)
via(PAD["vss"], PAD_Y, "metal1", "metal3")

# substrate tie row under the pads
place(device("ptap1", w=f"{RIGHT - 0.6:.2f}u", l="0.78u"), 0.3, 0.35)

# ss cells, rings tied to vss bars, emitters to the bar on their right
PITCH_X, PITCH_Y = NPN_PITCH
npn = drawing.kit_cell("npn13G2")
centres = [(ARRAY_X + 3.35 + PITCH_X * index, ARRAY_Y + 3.33 + PITCH_Y * row) for row in range(2) for index in range(3)]
for cx, cy in centres:
    place(npn, cx, cy)
    contact_column(cx - 2.9, cy - 3.0, cy + 3.45)
    contact_column(cx + 2.9, cy - 3.0, cy + 3.45)
    rect("metal2", cx + 0.5, cy - 0.15, cx + 3.5, cy + 0.15)
    via(cx + 3.35, cy, "metal1", "metal2")
for boundary in range(4):
    bx = ARRAY_X + PITCH_X * boundary
    rect("metal1", max(bx - 0.7, 0), 0.44, bx + 0.7, 15.45)

# ss rail over the array: base and collector of each column, the sense source and the kick source
RAIL_Y = 15.9
for cx, _ in centres[:3]:
    rect("metal1", cx - 0.925, centres[0][1] - 1.26, cx - 0.6, RAIL_Y + 0.15)
source, drain = mos("nmosHV", 10, 20, SENSE_X, SENSE_Y)
rise(source, RAIL_Y, SENSE_Y)
rect("metal1", source - 0.08, RAIL_Y - 0.15, 23.63, RAIL_Y + 0.15)
gate_y = tab(PAD["vbn"], SENSE_Y + 10.18)
rect("metal1", PAD["vbn"] - 0.2, gate_y - 0.2, PAD["vbn"] + 0.2, gate_y + 0.2)
column("vbn", gate_y)
SENSE_DRAIN = drain

# kick device, its gate on sense
KX, KY = 23.4, 16.9
source, drain = mos("nmosHV", 2, 1, KX, KY)
rise(source, RAIL_Y, KY)
gate_y = tab(KX + 0.84, KY + 2.18)
stub(SENSE_DRAIN - 0.08, KX + 0.97, gate_y, 0.08)
KICK = drain
rise(KICK, KY + 2.0, 29.45)

# kick enable device, vbp on the left, kick on the right
source, drain = mos("nmosHV", 0.5, 20, ROW_X, KICK_Y)
rise(source, KICK_Y + 0.5, 29.08)
stub(source - 0.08, PAD["vbp"] + 0.15, 29.0, 0.08)
via(PAD["vbp"], 29.0, "metal1", "metal3")
gate_y = tab(23.5, KICK_Y - 0.18, low=True)
rect("metal1", 23.3, gate_y - 0.2, 23.7, gate_y + 0.2)
via(23.5, gate_y, "metal1", "metal2")
rect("metal2", 23.35, gate_y - 0.15, PAD["en"] + 0.15, gate_y + 0.15)
via(PAD["en"], gate_y, "metal2", "metal3")
rect("thickox", SENSE_X - 0.3, SENSE_Y - 0.3, 25.4, WELL_Y)

# n-well with its tie row on top
rect("nwell", 0, WELL_Y, RIGHT, TOP)
rect("thickox", 0, WELL_Y, RIGHT, TOP)
place(device("ntap1", w="31u", l="1u"), 0.7, 34.0)
column("vdd", 34.5)

# pull-up: the vbp copy over the kick-gated device, p1 joined on the left
source, drain = mos("pmosHV", 0.3, 20, ROW_X, 30.1)
gate_y = tab(24.2, 30.1 - 0.18, low=True)
stub(24.07, KICK + 0.08, gate_y, 0.08)
rect("metal1", drain - 0.08, 30.1, drain + 0.42, 30.4)
via(25.2, 30.25, "metal1", "metal2")
PULL_DRAIN = drain
p1_source, vdd_drain = mos("pmosHV", 0.3, 20, ROW_X, 31.5)
rise(source, 30.1, 31.8)
rect("metal1", vdd_drain - 0.2, 31.45, vdd_drain + 0.2, 31.85)
via(vdd_drain, 31.65, "metal1", "metal2")
rect("metal2", vdd_drain - 0.15, 31.65, vdd_drain + 0.15, 34.5)
via(vdd_drain, 34.5, "metal1", "metal2")

# seed: the vbp copy that turns it off, gate bridged to the pull-up copy
source, drain = mos("pmosHV", 0.3, 20, ROW_X, 32.9)
rise(source, 33.2, 34.1)
rect("poly", PAD["vbp"] - 0.25, 31.9, PAD["vbp"] + 0.25, 32.8)
gate_contact(PAD["vbp"], 32.35, rows=1)
rect("metal1", PAD["vbp"] - 0.2, 32.15, PAD["vbp"] + 0.2, 32.55)
column("vbp", 32.35)
rect("psd", ROW_X - 0.18, 29.7, ROW_X + 20.86, 33.6)
SEED_X = 25.73
stub(drain - 0.08, SEED_X + 0.08, 33.05)
rise(SEED_X, 7.65, 33.2)

# seed switch on sense and standby hold, sense joined between them
source, drain = mos("pmosHV", 1, 2, 26.3, 31.3)
rise(source, 32.3, 34.1)
gate_y = tab(27.6, 31.3 - 0.18, low=True)
stub(SEED_X - 0.08, 27.73, gate_y, 0.08)
hold_source, hold_drain = mos("pmosHV", 1, 1, 29.8, 31.3)
rise(hold_drain, 32.3, 34.1)
rect("metal1", drain - 0.08, 31.6, hold_source + 0.08, 32.0)
via(29.4, 31.8, "metal1", "metal2")
rect("metal2", SENSE_DRAIN - 0.15, 26.2, SENSE_DRAIN + 0.15, 30.4)
rect("metal2", SENSE_DRAIN - 0.15, 30.1, 29.55, 30.4)
rect("metal2", 29.25, 30.1, 29.55, 31.8)
via(SENSE_DRAIN, 26.2, "metal1", "metal2")
gate_y = tab(PAD["en"], 31.3 - 0.18, low=True)
rect("metal1", PAD["en"] - 0.2, gate_y - 0.2, PAD["en"] + 0.2, gate_y + 0.2)
column("en", gate_y)

# seed capacitor and re-arm switch, sources on vss
source, drain = mos("nmosHV", 4, 4, 26.5, 3.0)
rise(source, 0.44, 3.0)
rise(drain, 0.44, 9.85)
gate_y = tab(28.8, 7.18)
stub(SEED_X - 0.08, 28.93, gate_y, 0.08)
arm_source, arm_drain = mos("nmosHV", 1, 1, 26.6, 9.2)
stub(SEED_X - 0.08, arm_source + 0.08, 9.7)
stub(arm_drain - 0.08, drain + 0.08, 9.7)
gate_y = tab(PAD["enb"], 9.02, low=True)
rect("metal1", PAD["enb"] - 0.2, gate_y - 0.2, PAD["enb"] + 0.2, gate_y + 0.2)
column("enb", gate_y)
rect("thickox", 26.2, 2.5, 31.5, 10.5)

# inner nets named on metal, so that the extracted netlist keeps the names that benches set
label("ss", "metal1", 20.0, RAIL_Y)
label("kick", "metal1", KICK, 24.0)
label("seed", "metal1", SEED_X, 20.0)
label("sense", "metal2", SENSE_DRAIN, 28.0)

drawing.write()

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

# floorplan: rc's row and the sink side by side at the bottom, the m1 copy and a pmos island over
# them, the mirror line and the well tie on top
UNIT_X, RY = 0.3, 0.65
PITCH = 0.9
SX, SY = 57.0, 1.33
MID_TIE_Y = 44.45
LX, LY = 0.5, 45.7
UX, UY = 0.62, 53.46
TAB_Y = 52.82
SUMZ_TURN = 46.0
WIDTH, HEIGHT = 83.1, 59.6

drawing = Drawing("dartrim_ztc")
rect, place, device, label = drawing.rect, drawing.place, drawing.device, drawing.label
via, gate_contact, finger, mos = drawing.via, drawing.gate_contact, drawing.finger, drawing.mos


def chain(kind, width, lengths, x, y):
    # devices in one active strip, each sharing its end contacts with the next; returns the
    # contact strips' centres and the gates' centres
    nodes, gates = [], []
    for length in lengths:
        mos(kind, width, length, x, y)
        nodes.append(x + 0.15)
        gates.append(x + 0.34 + length / 2)
        x += length + 0.38
    nodes.append(x + 0.15)
    return nodes, gates


def up_tab(x, top):
    # poly from a gate's upper end cap to a contact 0.45 um above it; returns the contact's y
    rect("poly", x - 0.25, top - 0.1, x + 0.25, top + 0.6)
    gate_contact(x, top + 0.45, rows=1)
    rect("metal1", x - 0.15, top + 0.29, x + 0.15, top + 0.61)
    return top + 0.45


def down_tab(x, bottom):
    rect("poly", x - 0.25, bottom - 0.6, x + 0.25, bottom + 0.1)
    gate_contact(x, bottom - 0.45, rows=1)
    rect("metal1", x - 0.15, bottom - 0.61, x + 0.15, bottom - 0.29)
    return bottom - 0.45


def hbar(metal, x1, x2, y, half=0.15):
    rect(metal, min(x1, x2), y - half, max(x1, x2), y + half)


def vbar(metal, x, y1, y2, half=0.15):
    rect(metal, x - half, min(y1, y2), x + half, max(y1, y2))


# rc: one row of sixty units between two shorted dummies, rz entering unit 1 at its bottom head
unit = device("rppd", w=0.5e-6, l=36e-6)
COUNT = 62
BOTTOM_HEAD, TOP_HEAD = RY - 0.28, RY + 36.28


def unit_x(k):
    return UNIT_X + PITCH * k


for k in range(COUNT):
    place(unit, unit_x(k), RY)
row_right = unit_x(COUNT - 1) + 0.5
rect("psd", unit_x(0) - 0.18, RY - 0.61, row_right + 0.18, RY + 36.61)
rect("extblock", unit_x(0) - 0.2, RY - 0.61, row_right + 0.2, RY + 36.61)

for k in range(1, COUNT - 2):
    head = TOP_HEAD if k % 2 else BOTTOM_HEAD
    rect("metal1", unit_x(k) + 0.48, head - 0.15, unit_x(k + 1) + 0.02, head + 0.15)


def junction(k):
    # the tap between unit k and unit k + 1, on the top heads for odd k
    return unit_x(k) + 0.7


# dummies shorted over their bodies; the right one also joins the two tie rows
rect("metal1", unit_x(0) + 0.1, BOTTOM_HEAD, unit_x(0) + 0.4, TOP_HEAD)
rect("metal1", unit_x(COUNT - 1) + 0.1, BOTTOM_HEAD, unit_x(COUNT - 1) + 0.4, MID_TIE_Y + 0.4)

# tie rows: under the sink, and over rc's row left of the sink
place(device("ptap1", w="26.4u", l="0.78u"), 56.4, 0.27)
rect("metal1", unit_x(COUNT - 2) + 0.02, BOTTOM_HEAD - 0.15, 56.7, BOTTOM_HEAD + 0.15)
place(device("ptap1", w="55.6u", l="0.78u"), 0.3, MID_TIE_Y)
vbar("metal1", unit_x(0) + 0.25, TOP_HEAD, MID_TIE_Y + 0.4)

# trim switches in one strip over the taps, s3 on the left
CX, CY = 42.85, 38.0
switch_nodes, switch_gates = chain("nmosHV", 4, [0.6] * 4, CX, CY)
taps = [(junction(45), 38.4), (junction(53), 39.0), (junction(57), 39.6), (junction(59), 40.2)]
for node, (tap, level) in zip(switch_nodes, taps):
    via(node, level, "metal1", "metal2")
    hbar("metal2", node, tap, level)
    via(tap, TOP_HEAD, "metal1", "metal2")
    vbar("metal2", tap, TOP_HEAD, level)
label("t8", "metal2", taps[0][0], TOP_HEAD)
label("t4", "metal2", taps[1][0], TOP_HEAD)
label("t2", "metal2", taps[2][0], TOP_HEAD)
label("t1", "metal2", taps[3][0], TOP_HEAD)
vbar("metal1", switch_nodes[4], CY + 3.9, MID_TIE_Y + 0.4, 0.08)

# switch gates out to their pads, spread to the pad pitch; s3 on tz3, the msb
bits = ["tz3", "tz2", "tz1", "tz0"]
for index, (gate, bit) in enumerate(zip(switch_gates, bits)):
    contact_y = up_tab(gate, CY + 4.18)
    pad_x = switch_gates[0] + 0.98 * 1.5 + 1.5 * (index - 1.5)
    via(gate, contact_y, "metal1", "metal2")
    hbar("metal2", gate, pad_x, contact_y, 0.2)
    via(pad_x, contact_y, "metal2", "metal3")
    drawing.pad(bit, pad_x, contact_y)

# sink under its cascodes: z for the output, r for the reference, r inside
pattern = ["z", "r", "r", "z"]
sink_x = [SX + 6.0 * k for k in range(4)]
for x in sink_x:
    finger("nmosHV", 5, 40, x, SY)
    finger("nmosHV", 5, 2, x, SY + 40.38)
    rect("poly", x - 0.6, SY + 18.34, x - 0.1, SY + 22.34)
    rect("poly", x - 0.6, SY + 40.72, x - 0.1, SY + 42.72)
    gate_contact(x - 0.4, SY + 20.34)
    gate_contact(x - 0.4, SY + 41.72)
    via(x - 0.4, SY + 20.34, "metal1", "metal2")
    via(x - 0.4, SY + 41.72, "metal1", "metal2")
    rect("metal1", x, 0.6, x + 5, SY + 0.23)

# gate buses: sumz at mid height, vbnc2 at the cascodes
hbar("metal2", sink_x[0] - 0.55, sink_x[3] - 0.25, SY + 20.34)
hbar("metal2", sink_x[0] - 0.55, sink_x[3] - 0.25, SY + 41.72)
VBNC2_X = sink_x[0] - 0.4
via(VBNC2_X, SY + 41.72, "metal2", "metal3")

# mid nodes: nr bridged inside, nz on metal2 across
MID = SY + 40.53
rect("metal1", sink_x[1] + 5, MID - 0.08, sink_x[2], MID + 0.08)
for k in (0, 3):
    via(sink_x[k] + 2.5, MID, "metal1", "metal2")
hbar("metal2", sink_x[0] + 2.5, sink_x[3] + 2.5, MID)

# drains: sumz bridged inside and down to its gates on metal3, isnkz outside on metal2
TOP = SY + 42.91
SUMZ_X = sink_x[2] - 0.5
rect("metal1", sink_x[1] + 5, TOP - 0.08, sink_x[2], TOP + 0.08)
via(SUMZ_X, TOP, "metal1", "metal3")
via(SUMZ_X, SY + 20.34, "metal2", "metal3")
ISNKZ_Y = TOP + 0.6
for k in (0, 3):
    vbar("metal1", sink_x[k] + 2.5, TOP, ISNKZ_Y + 0.15)
    via(sink_x[k] + 2.5, ISNKZ_Y, "metal1", "metal2")
hbar("metal2", sink_x[0] + 2.5, sink_x[3] + 2.5, ISNKZ_Y)
ISNKZ_X = sink_x[0] + 6.0
via(ISNKZ_X, ISNKZ_Y, "metal2", "metal3")
rect("thickox", SX - 1.0, 0.0, WIDTH, MID_TIE_Y - 0.2)

# m1's copy over its cascode, pz at both ends: pz, mcc, dz, mc, rz, mc, dz, mcc, pz
copy_nodes, copy_gates = chain("nmosHV", 6.5, [2, 20, 20, 2], LX, LY)
PZ_Y, DZ_Y, RZ_Y = 47.0, 48.5, 46.3
for node in (copy_nodes[0], copy_nodes[4]):
    via(node, PZ_Y, "metal1", "metal3")
hbar("metal3", copy_nodes[0], copy_nodes[4], PZ_Y)
for node in (copy_nodes[1], copy_nodes[3]):
    via(node, DZ_Y, "metal1", "metal2")
hbar("metal2", copy_nodes[1], copy_nodes[3], DZ_Y)
label("pz", "metal3", copy_nodes[2], PZ_Y)

# rz down to the first unit over the row
rz_x = copy_nodes[2]
via(rz_x, RZ_Y, "metal1", "metal2")
vbar("metal2", rz_x, BOTTOM_HEAD, RZ_Y)
hbar("metal2", unit_x(1) + 0.25, rz_x, BOTTOM_HEAD)
via(unit_x(1) + 0.25, BOTTOM_HEAD, "metal1", "metal2")
label("rz", "metal2", rz_x, 20.0)

# vbn to the two mc gates and vbnc to the two mcc gates, each dropped on metal1 to its bar
copy_top = LY + 6.5 + 0.18
VBN_Y, VBNC_Y = 51.0, 49.8
for gate, tab_x, bar_y, metal in ((copy_gates[1], 8.0, VBN_Y, "metal2"), (copy_gates[2], 30.0, VBN_Y, "metal2"),
                                  (copy_gates[0], copy_gates[0], VBNC_Y, "metal3"),
                                  (copy_gates[3], copy_gates[3], VBNC_Y, "metal3")):
    contact_y = up_tab(tab_x, copy_top)
    vbar("metal1", tab_x, bar_y - 0.15, contact_y, 0.13)
    via(tab_x, bar_y, "metal1", metal)
hbar("metal2", 8.0, 30.0, VBN_Y)
hbar("metal3", copy_gates[0], copy_gates[3], VBNC_Y)
rect("thickox", 0.0, 37.6, WIDTH, HEIGHT)

# mirror line: sumz, mpz2, vdd, mpz, pz, mpz, vdd, mpz2, sumz, gates tabbed down between the copy's tabs
mirror_nodes, mirror_gates = chain("pmosHV", 4, [20] * 4, UX, UY)
gz_taps = [15.0, 36.0, 42.0, 79.0]
for tab_x in gz_taps:
    contact_y = down_tab(tab_x, UY - 0.18)
    via(tab_x, contact_y, "metal1", "metal2")
hbar("metal2", gz_taps[0], gz_taps[-1], TAB_Y)

# sumz across the top of the mirror on metal3, down to the sink at its drain bridge
SUMZ_Y = 55.5
for node in (mirror_nodes[0], mirror_nodes[4]):
    via(node, SUMZ_Y, "metal1", "metal3")
hbar("metal3", mirror_nodes[0], mirror_nodes[4], SUMZ_Y)
vbar("metal3", SUMZ_X, SY + 20.34, SUMZ_TURN)
label("sumz", "metal3", SUMZ_X, 30.0)

# pz up from the copy's right end to the mirror's middle
PZ_TURN = 54.3
vbar("metal3", copy_nodes[4], PZ_Y, PZ_TURN)
hbar("metal3", mirror_nodes[2], copy_nodes[4], PZ_TURN)
via(mirror_nodes[2], PZ_TURN, "metal1", "metal3")

# well tie over the mirror
TIE_Y = 57.95
place(device("ntap1", w="81.6u", l="1u"), 0.75, TIE_Y)
for node in (mirror_nodes[1], mirror_nodes[3]):
    vbar("metal1", node, UY + 3.9, TIE_Y + 0.3, 0.08)
rect("nwell", 0.0, 52.84, WIDTH, HEIGHT)

# pmos island beside the copy: mpp and mppc on vbp and vbpc, the logic's pmos over them
rect("nwell", 46.94, 45.85, 75.9, 52.84)
mos("pmosHV", 2.85, 20, 47.6, 46.5)
rect("psd", 47.42, 46.1, 57.1, 52.6)
VBP_X = 53.5
via(VBP_X, down_tab(VBP_X, 46.32), "metal1", "metal3")
finger("pmosHV", 6, 2, 69.2, 46.5)
rect("poly", 75.2, 47.34, 75.8, 48.34)
gate_contact(75.6, 47.84, rows=1)
rect("metal1", 75.45, 47.68, 75.75, 48.0)
via(75.6, 47.84, "metal1", "metal3")
rect("metal1", 68.05, 46.5, 69.4, 46.8)

# island vdd bus, fed from the mirror's right vdd node
VDD_BUS = 49.75
hbar("metal1", 47.6, 62.0, VDD_BUS)
vbar("metal1", mirror_nodes[3], VDD_BUS, UY, 0.08)
vbar("metal1", 47.75, 49.3, VDD_BUS, 0.08)

# nand pull-ups on zen and en, the inverter's pull-up, and msd with mpu
pullup_nodes, pullup_gates = chain("pmosHV", 1, [0.5, 0.5], 48.2, 51.0)
pl3_drain, pl3_source = mos("pmosHV", 2, 0.5, 52.0, 50.2)
hold_nodes, hold_gates = chain("pmosHV", 1, [0.5, 0.5], 54.5, 51.0)
for node in (pullup_nodes[1], hold_nodes[2]):
    vbar("metal1", node, VDD_BUS, 51.1, 0.08)
vbar("metal1", pl3_source, VDD_BUS, 50.3, 0.08)
tab_contacts = [down_tab(x, 50.82) for x in pullup_gates + hold_gates]

# zoff on metal2, zon on metal3
ZOFF_Y, ZON_Y = 51.8, 50.4
for node in (pullup_nodes[0], pullup_nodes[2]):
    via(node, ZOFF_Y, "metal1", "metal2")
pl3_gate = 52.59
contact_y = up_tab(pl3_gate, 52.38)
vbar("metal1", pl3_gate, ZOFF_Y - 0.15, contact_y, 0.13)
via(pl3_gate, ZOFF_Y, "metal1", "metal2")
via(hold_gates[0], 50.37, "metal1", "metal2")
vbar("metal2", hold_gates[0], 50.37, ZOFF_Y)
via(pl3_drain, 50.45, "metal1", "metal3")
via(hold_gates[1], 50.37, "metal1", "metal3")

# pz and gz of msd
# a narrow stack, since msd's gate rises on metal2 just right of it
PZ_X = hold_nodes[0] - 0.1
rect("metal1", PZ_X - 0.145, 51.045, PZ_X + 0.145, 51.255)
rect("via1", PZ_X - 0.095, 51.055, PZ_X + 0.095, 51.245)
rect("metal2", PZ_X - 0.145, 50.89, PZ_X + 0.145, 51.41)
rect("via2", PZ_X - 0.095, 51.055, PZ_X + 0.095, 51.245)
hbar("metal3", copy_nodes[4], PZ_X + 0.145, 51.15)
vbar("metal1", hold_nodes[1], 51.9, TAB_Y, 0.08)
via(hold_nodes[1], TAB_Y, "metal1", "metal2")

# nand pull-downs over the row, gates under the pull-ups' gates, and the inverter's pull-down
NY = 41.2
nand_nodes, nand_gates = chain("nmosHV", 1, [0.6, 0.6], 48.15, NY)
nl3_drain, nl3_source = mos("nmosHV", 1, 0.6, 50.9, NY)
nl3_gate = 51.54
contacts = [up_tab(x, NY + 1.18) for x in nand_gates + [nl3_gate]]
for node in (nand_nodes[0], nl3_source):
    vbar("metal1", node, NY + 0.9, MID_TIE_Y + 0.4, 0.08)
vbar("metal1", nand_nodes[2], NY + 0.9, contacts[0], 0.08)
hbar("metal1", nand_nodes[2] - 0.08, nl3_gate, contacts[0], 0.13)
via(50.6, contacts[0], "metal1", "metal2")
vbar("metal2", 50.6, contacts[0], ZOFF_Y)
via(nl3_drain, NY + 0.5, "metal1", "metal3")
vbar("metal3", nl3_drain, NY + 0.5, ZON_Y)

# zen and en up to the pull-ups' gates
ZEN_X = nand_gates[0]
via(ZEN_X, contacts[0], "metal1", "metal2")
via(ZEN_X, 50.37, "metal1", "metal2")
vbar("metal2", ZEN_X, contacts[0], 50.37)
via(nand_gates[1], contacts[0], "metal1", "metal2")
via(pullup_gates[1], 50.37, "metal1", "metal2")
rect("metal2", pullup_gates[1] - 0.15, contacts[0], nand_gates[1] + 0.15, 50.37)

# series switch and pull-down of sumz right of the island, on a tie of their own
place(device("ptap1", w="6.2u", l="0.78u"), 76.6, 45.4)
rect("metal1", 82.34, 0.5, 82.64, 45.6)
series_ppc, series_sumz = mos("nmosHV", 1, 0.6, 76.7, 46.7)
pull_sumz, pull_vss = mos("nmosHV", 1, 1, 79.5, 46.7)
series_gate, pull_gate = 77.34, 80.34
series_contact = up_tab(series_gate, 47.88)
pull_contact = up_tab(pull_gate, 47.88)
rect("metal1", series_sumz - 0.08, 46.45, pull_sumz + 0.08, 46.75)
vbar("metal1", pull_vss, 46.0, 46.8, 0.08)
hbar("metal1", 75.0, series_ppc + 0.08, 49.03, 0.1)
vbar("metal1", series_ppc, 47.5, 49.13, 0.08)
via(series_gate, series_contact, "metal1", "metal3")
vbar("metal3", series_gate, series_contact, ZON_Y)
hbar("metal3", nl3_drain, series_gate, ZON_Y)
via(pull_gate, pull_contact, "metal1", "metal2")
vbar("metal2", pull_gate, pull_contact, ZOFF_Y)
hbar("metal2", pullup_nodes[0], pull_gate, ZOFF_Y)
via(pull_sumz, 47.2, "metal1", "metal3")
hbar("metal3", SUMZ_X, pull_sumz, SUMZ_TURN)
vbar("metal3", pull_sumz, SUMZ_TURN, SUMZ_Y)

# pads
pads = {
    "vdd": (35.0, TIE_Y + 0.5), "vss": (10.0, MID_TIE_Y + 0.39), "en": (nand_gates[1], 45.3),
    "zen": (ZEN_X, 43.7), "vbn": (20.0, VBN_Y), "vbnc": (33.0, VBNC_Y), "vbp": (VBP_X, 45.87),
    "vbpc": (75.6, 47.84), "vbnc2": (VBNC2_X, SY + 41.72), "isnkz": (ISNKZ_X, ISNKZ_Y),
}
via(35.0, TIE_Y + 0.5, "metal1", "metal3")
via(10.0, MID_TIE_Y + 0.39, "metal1", "metal3")
for net in ("en", "zen", "vbn"):
    via(*pads[net], "metal2", "metal3")
for net, (x, y) in pads.items():
    drawing.pad(net, x, y)

drawing.write()

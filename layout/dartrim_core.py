import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import NPN_PITCH, Drawing  # noqa: E402

# floorplan origins
ARRAY_X, ARRAY_Y = 2.5, 2.5
NX, NY = 2.0, 49.5
PX, PY = 82.5, 49.5
SX, SY = 49.0, 3.5
BX, BANK_Y = 98.6, 24.0

drawing = Drawing("dartrim_core")
rect, place, device, label = drawing.rect, drawing.place, drawing.device, drawing.label
via, gate_contact, finger, contact_column = drawing.via, drawing.gate_contact, drawing.finger, drawing.contact_column

# npn array, q1 in the centre group
PITCH_X, PITCH_Y = NPN_PITCH
npn = drawing.kit_cell("npn13G2")


def centre(column, row):
    return ARRAY_X + 3.35 + PITCH_X * column, ARRAY_Y + 3.33 + PITCH_Y * row


for column in range(6):
    for row in range(6):
        cx, cy = centre(column, row)
        place(npn, cx, cy)
        rect("metal1", cx - 0.925, cy - 1.26, cx - 0.6, cy + 1.25)
        if column in (2, 3) and row in (2, 3):
            via(cx + 0.3, cy - 1.14, "metal1", "metal3")
            via(cx + 0.3, cy + 0.45, "metal2", "metal3")
        else:
            via(cx + 0.3, cy + 1.13, "metal1", "metal3")
            via(cx + 0.3, cy - 0.45, "metal2", "metal3")

# vss bars over the sides of the substrate rings
VSS_X = BX + 4 * 6.5 + 5.36
for boundary in range(7):
    bx = ARRAY_X + PITCH_X * boundary
    reach = NY - 1.9 if boundary in (1, 5) else ARRAY_Y + 6 * PITCH_Y
    rect("metal1", bx - 0.7, ARRAY_Y - 2.0, bx + 0.7, reach)
    for row in range(6):
        _, cy = centre(0, row)
        if boundary > 0:
            contact_column(bx - 0.45, cy - 3.0, cy + 3.45)
        if boundary < 6:
            contact_column(bx + 0.45, cy - 3.0, cy + 3.45)
rect("metal1", ARRAY_X - 0.7, ARRAY_Y - 2.0, VSS_X + 1.0, ARRAY_Y - 1.0)
label("vss", "metal1", ARRAY_X + 20.0, ARRAY_Y - 1.5)

# row tracks on metal3
Q2_X = ARRAY_X - 2.2
RE_X = ARRAY_X + 42.4
Q1_X = ARRAY_X + 3 * PITCH_X
for row in range(6):
    _, cy = centre(0, row)
    rect("metal3", ARRAY_X + 2.0, cy - 0.6, RE_X, cy - 0.3)
    rect("metal3", Q2_X, cy + 0.98, ARRAY_X + 38.2, cy + 1.28)
    if row in (2, 3):
        rect("metal3", ARRAY_X - 0.7, cy + 0.3, ARRAY_X + 40.9, cy + 0.6)
        for boundary in range(7):
            via(ARRAY_X + PITCH_X * boundary, cy + 0.45, "metal1", "metal3")
        rect("metal3", centre(2, row)[0], cy - 1.29, centre(3, row)[0] + 0.6, cy - 0.99)
        via(Q1_X, cy - 1.14, "metal3", "metal4")
rect("metal3", Q2_X - 0.3, centre(0, 0)[1] + 0.98, Q2_X + 0.3, NY + 0.09)
label("q2", "metal3", Q2_X, 30.0)
rect("metal3", RE_X - 0.3, 2.95, RE_X + 0.3, centre(0, 5)[1] - 0.3)
label("re", "metal3", RE_X, 20.0)
rect("metal4", Q1_X - 0.3, centre(0, 2)[1] - 1.3, Q1_X + 0.3, NY - 0.6)
label("q1", "metal4", Q1_X, ARRAY_Y + 6 * PITCH_Y)

# nmos pair over its cascodes, a for m1 and b for m2
pattern = ["dummy", "a", "b", "b", "a", "dummy"]
nmos_x = [NX + 11.6 * k for k in range(6)]
for k, x in enumerate(nmos_x):
    finger("nmosHV", 10, 20, x, NY)
    finger("nmosHV", 10, 2, x, NY + 20.38)
    rect("poly", x - 0.6, NY + 8.34, x - 0.1, NY + 12.34)
    gate_contact(x - 0.4, NY + 10.34)
    cascode_gate = x - 0.4 if k == 0 else x + 10.4
    pad_x = x - 0.6 if k == 0 else x + 10.1
    rect("poly", pad_x, NY + 20.72, pad_x + 0.5, NY + 22.72)
    gate_contact(cascode_gate, NY + 21.72)
    rect("metal1", x, NY - 0.35, x + 10, NY + 0.23)
    rect("metal1", x, NY + 22.83, x + 10, NY + 23.25)
    if pattern[k] == "a":
        rect("metal1", x + 4, NY - 1.0, x + 6, NY)
        via(x + 5, NY - 0.75, "metal1", "metal2")
        via(x + 5, NY + 20.53, "metal1", "metal3")
        rect("metal1", x - 0.55, NY + 10.34, x - 0.25, NY + 23.25)
        rect("metal1", x - 0.55, NY + 22.83, x, NY + 23.25)
    if pattern[k] != "dummy":
        via(x - 0.4, NY + 10.34, "metal1", "metal2")
        via(x + 10.4, NY + 21.72, "metal1", "metal2")

# dummies to vss down their outer sides
left, right = nmos_x[0], nmos_x[5]
rect("metal1", left - 0.55, NY - 2.5, left - 0.25, NY + 24.9)
rect("metal1", right + 10.25, NY - 2.5, right + 10.55, NY + 24.9)
for y1, y2 in ((NY - 0.35, NY + 0.23), (NY + 20.45, NY + 20.61), (NY + 22.83, NY + 23.25)):
    rect("metal1", left - 0.55, y1, left, y2)
    rect("metal1", right + 10, y1, right + 10.55, y2)
rect("metal1", right - 0.55, NY - 0.35, right - 0.25, NY + 12.34)
rect("metal1", right - 0.55, NY - 0.35, right, NY + 0.23)

# q1 and q2 under the sources
rect("metal2", nmos_x[1] + 5, NY - 0.9, nmos_x[4] + 5, NY - 0.6)
via(Q1_X, NY - 0.75, "metal2", "metal4")
rect("metal1", nmos_x[2] + 10, NY - 0.35, nmos_x[3], NY + 0.23)
rect("metal3", Q2_X - 0.3, NY - 0.21, nmos_x[2] + 10.8, NY + 0.09)
via(nmos_x[2] + 10.8, NY - 0.06, "metal1", "metal3")

# d1 across, d2 and vbp bridged between the m2 fingers
rect("metal3", nmos_x[1] + 5, NY + 20.38, nmos_x[4] + 5, NY + 20.68)
rect("metal1", nmos_x[2] + 10, NY + 20.45, nmos_x[3], NY + 20.61)
rect("metal1", nmos_x[2] + 10, NY + 22.83, nmos_x[3], NY + 23.25)
via(nmos_x[2] + 10.8, NY + 23.04, "metal1", "metal3")

# gate buses
PDN_X = right + 12.4
rect("metal2", nmos_x[1] - 0.7, NY + 10.16, PDN_X + 1.7, NY + 10.52)
label("vbn", "metal2", nmos_x[2] + 5, NY + 10.34)
rect("metal2", nmos_x[1] + 10.1, NY + 21.54, nmos_x[4] + 10.7, NY + 21.9)
label("vbnc", "metal2", nmos_x[2] + 5, NY + 21.72)

# tie rows below and above
tie_width = right + 15.0 - (left - 1.0)
for tie_y in (NY - 2.6, NY + 24.2):
    place(device("ptap1", w=f"{tie_width:.2f}u", l="0.78u"), left - 1.0, tie_y)
rect("thickox", left - 0.9, NY - 0.6, right + 10.9, NY + 23.6)

# vbn power-down switch
place(device("nmosHV", w="1u", l="1u", ng=1), PDN_X, NY + 9.84)
rect("metal1", right + 10.55, NY + 9.9, PDN_X + 0.23, NY + 10.3)
rect("metal1", PDN_X + 1.38, NY + 10.2, PDN_X + 1.68, NY + 10.5)
via(PDN_X + 1.53, NY + 10.34, "metal1", "metal2")
rect("poly", PDN_X + 0.34, NY + 10.9, PDN_X + 1.34, NY + 11.7)
gate_contact(PDN_X + 0.84, NY + 11.4, rows=1)
rect("metal1", PDN_X + 0.6, NY + 11.3, PDN_X + 1.1, NY + 12.2)
label("enb", "metal1", PDN_X + 0.84, NY + 11.9)

# pmos mirror over its cascodes, a for m3 and b for m4
pmos_x = [PX + 9.6 * k for k in range(6)]
for k, c in enumerate(pmos_x):
    pair_x = c + 4 if k == 5 else c
    gate_x = c + 8.4 if k == 5 else c - 0.4
    finger("pmosHV", 8, 2, c, PY)
    finger("pmosHV", 4, 20, pair_x, PY + 4.0)
    pad_x = c + 8.0 if k == 5 else c - 0.6
    rect("poly", pad_x, PY + 0.34, pad_x + 0.6, PY + 2.34)
    rect("poly", pad_x, PY + 12.34, pad_x + 0.6, PY + 16.34)
    gate_contact(gate_x, PY + 1.34)
    gate_contact(gate_x, PY + 14.34)
    rect("metal1", pair_x, PY + 2.45, pair_x + 4, PY + 4.23)
    rect("metal1", c, PY - 0.4, c + 8, PY + 0.23)
    if pattern[k] == "a":
        rect("metal1", c + 3, PY - 1.05, c + 5, PY)
        via(c + 4, PY - 0.9, "metal1", "metal3")
        via(c + 2, PY + 3.34, "metal1", "metal3")
    if pattern[k] != "dummy":
        via(gate_x, PY + 1.34, "metal1", "metal2")
        via(gate_x, PY + 14.34, "metal1", "metal2")
    else:
        outer = c - 0.55 if k == 0 else c + 8.25
        rect("metal1", outer, PY - 2.4, outer + 0.3, PY + 25.0)
        rect("metal1", min(outer, c), PY - 0.4, max(outer + 0.3, c + 8), PY + 0.23)
        rect("metal1", min(outer, pair_x), PY + 2.45, max(outer + 0.3, pair_x + 4), PY + 4.23)

# p3 across, p4 and vbp bridged between the m4 columns
rect("metal3", pmos_x[1] + 2, PY + 3.19, pmos_x[4] + 2, PY + 3.49)
rect("metal1", pmos_x[2] + 4, PY + 3.0, pmos_x[3], PY + 3.6)
rect("metal1", pmos_x[2] + 4, PY - 0.4, pmos_x[3] + 4, PY + 0.23)
rect("metal3", pmos_x[1] + 4, PY - 1.05, pmos_x[4] + 4, PY - 0.75)
label("n1p", "metal3", pmos_x[2] + 4, PY - 0.9)
via(pmos_x[2] + 9, PY - 0.1, "metal1", "metal4")
rect("metal4", pmos_x[2] + 8.7, PY - 0.2, pmos_x[2] + 9.3, PY + 14.44)
via(pmos_x[2] + 9, PY + 14.34, "metal2", "metal4")

# gate buses
rect("metal2", pmos_x[1] - 0.6, PY + 1.16, pmos_x[4] - 0.2, PY + 1.52)
label("vbpc", "metal2", pmos_x[2] + 4, PY + 1.34)
rect("metal2", PX - 2.9, PY + 14.16, pmos_x[4] - 0.2, PY + 14.52)
label("vbp", "metal2", pmos_x[2] + 4, PY + 14.34)
rect("metal3", nmos_x[2] + 10.8, NY + 22.89, PX - 1.3, NY + 23.19)
rect("metal3", PX - 1.7, PY + 14.24, PX - 1.3, NY + 23.19)
via(PX - 1.5, PY + 14.34, "metal2", "metal3")

# vbp power-down switch
PDP_X = PX - 4.2
place(device("pmosHV", w="1u", l="1u", ng=1), PDP_X, PY + 13.84)
rect("metal1", PDP_X + 1.38, PY + 14.2, PDP_X + 1.68, PY + 14.5)
via(PDP_X + 1.53, PY + 14.34, "metal1", "metal2")
rect("metal1", PDP_X + 0.07, PY + 13.84, PDP_X + 0.23, PY + 25.0)
rect("poly", PDP_X + 0.34, PY + 14.9, PDP_X + 1.34, PY + 15.7)
gate_contact(PDP_X + 0.84, PY + 15.4, rows=1)
rect("metal1", PDP_X + 0.6, PY + 15.3, PDP_X + 1.1, PY + 16.2)
label("en", "metal1", PDP_X + 0.84, PY + 15.9)

# well ties and vdd band
well_left, well_right = PDP_X - 0.5, pmos_x[5] + 8.9
for tie_y in (PY - 2.5, PY + 26.0):
    place(device("ntap1", w=f"{well_right - well_left:.2f}u", l="1u"), well_left, tie_y)
rect("metal1", PDP_X, PY + 24.45, pmos_x[5] + 8.55, PY + 26.5)
label("vdd", "metal1", pmos_x[2] + 4, PY + 25.5)
rect("nwell", well_left - 0.8, PY - 3.3, well_right + 0.8, PY + 27.8)
rect("thickox", well_left - 0.8, PY - 3.3, well_right + 0.8, PY + 27.8)

# trim string
UNIT_X, UNIT_Y = 2.4, 7.52
BOTTOM_HEAD, TOP_HEAD = (-0.43, -0.13), (6.43, 6.73)
unit = device("rppd", w=2e-6, l=6.3e-6)
rows = [17, 17, 16, 16, 15]


def unit_x(column):
    return SX + UNIT_X * column


def row_y(row):
    return SY + UNIT_Y * row


def head(column, row, top_side):
    y1, y2 = TOP_HEAD if top_side else BOTTOM_HEAD
    return unit_x(column) + 1.0, row_y(row) + (y1 + y2) / 2


def bridge(column, row, top_side):
    y1, y2 = TOP_HEAD if top_side else BOTTOM_HEAD
    rect("metal1", unit_x(column) + 1.98, row_y(row) + y1, unit_x(column + 1) + 0.02, row_y(row) + y2)


order = []
for row, count in enumerate(rows):
    columns = range(1, count + 1) if row % 2 == 0 else range(count, 0, -1)
    order += [(column, row) for column in columns]
    for column in range(count + 2):
        place(unit, unit_x(column), row_y(row))

    # fill pSD and EXTBlock along the row, since neighbouring heads leave 0.04 um slivers that fail
    # pSD.b and EXTB.b
    rect("psd", unit_x(0) - 0.18, row_y(row) - 0.61, unit_x(count + 1) + 2.18, row_y(row) + 6.91)
    rect("extblock", unit_x(0) - 0.2, row_y(row) - 0.61, unit_x(count + 1) + 2.2, row_y(row) + 6.91)

    for column in (0, count + 1):
        outer = unit_x(column) - 0.5 if column == 0 else unit_x(column) + 2.2
        rect("metal1", outer, row_y(row) - 0.43, outer + 0.3, row_y(row) + 6.73)
        for y1, y2 in (BOTTOM_HEAD, TOP_HEAD):
            rect("metal1", min(outer, unit_x(column)), row_y(row) + y1,
                 max(outer + 0.3, unit_x(column) + 2.0), row_y(row) + y2)

# serpentine from re
entry_top = False
for index, (column, row) in enumerate(order[:-1]):
    exit_top = not entry_top
    next_column, next_row = order[index + 1]
    if next_row == row:
        bridge(min(column, next_column), row, exit_top)
        entry_top = exit_top
    elif exit_top:
        x, _ = head(column, row, True)
        rect("metal1", x - 0.98, row_y(row) + 6.43, x + 0.98, row_y(next_row) - 0.13)
        entry_top = False
    else:
        # the third row leaves at its bottom head, so metal2 carries t16 up to the fourth row's top head
        x, y = head(column, row, False)
        _, y_next = head(next_column, next_row, True)
        via(x, y, "metal1", "metal2")
        via(x, y_next, "metal1", "metal2")
        rect("metal2", x - 0.15, y, x + 0.15, y_next)
        entry_top = True
bridge(order[-1][0], order[-1][1], True)

# dummies to vss
rect("metal1", SX - 0.5, ARRAY_Y - 2.0, SX - 0.2, row_y(4) + 6.73)
STRING_RIGHT = unit_x(19) + 0.6
rect("metal1", STRING_RIGHT, ARRAY_Y - 2.0, STRING_RIGHT + 0.4, row_y(4) + 3.4)
for row, count in enumerate(rows):
    rect("metal1", unit_x(count + 1) + 2.2, row_y(row) + 3.0, STRING_RIGHT + 0.4, row_y(row) + 3.4)

# re into the first unit
x, y = head(1, 0, False)
via(x, y, "metal1", "metal3")
rect("metal3", RE_X - 0.3, y - 0.15, x, y + 0.15)

# trim switches, trim4 on the left
bank = [BX + 6.5 * k for k in range(5)]
for k, x in enumerate(bank):
    place(device("nmosHV", w="56u", l="0.6u", ng=4), x, BANK_Y)
    for strip in (0, 2, 4):
        rect("metal1", x + 0.98 * strip + 0.07, BANK_Y - 0.9, x + 0.98 * strip + 0.23, BANK_Y)
    rect("metal1", x - 1.34, BANK_Y - 0.9, x + 4.15, BANK_Y - 0.5)
    for strip in (1, 3):
        via(x + 0.98 * strip + 0.15, BANK_Y + 7.0, "metal1", "metal2")
    rect("metal2", x + 1.0, BANK_Y + 6.85, x + 5.56, BANK_Y + 7.15)
    rect("poly", x + 0.34, BANK_Y + 14.18, x + 3.88, BANK_Y + 14.8)
    gate_contact(x + 2.11, BANK_Y + 14.5, columns=4, rows=1)
    label(f"trim{4 - k}", "metal1", x + 2.11, BANK_Y + 14.5)

# junctions t16 to t1, then vss
junctions = [bank[0] - 1.14] + [x + 5.36 for x in bank[:-1]]
for k, x in enumerate(junctions):
    rect("metal1", x - 0.2, BANK_Y - 0.9, x + 0.2, BANK_Y + 13.0)
    if k > 0:
        via(x, BANK_Y + 7.0, "metal1", "metal2")
rect("metal1", VSS_X - 0.2, ARRAY_Y - 2.0, VSS_X + 0.2, BANK_Y + 7.3)
via(VSS_X, BANK_Y + 7.0, "metal1", "metal2")

# tie row under the switches
tie_y = BANK_Y - 2.3
place(device("ptap1", w=f"{VSS_X + 0.4 - (BX - 1.6):.2f}u", l="0.78u"), BX - 1.6, tie_y)

# taps on metal3, each rising less than the one on its left so that none cross
taps = [("t8", 1, 2.9, 1), ("t4", 8, 2.1, 2), ("t2", 12, 1.3, 3), ("t1", 14, 0.5, 4)]
for net, column, rise, junction in taps:
    x = unit_x(column) + (1.0 if column == 1 else 2.2)
    y = row_y(4) - 0.28
    line = row_y(4) + rise
    via(x, y, "metal1", "metal3")
    rect("metal3", x - 0.15, y, x + 0.15, line + 0.15)
    rect("metal3", x - 0.15, line - 0.15, junctions[junction], line + 0.15)
    via(junctions[junction], line, "metal1", "metal3")
    label(net, "metal3", x, line)
x, y = head(16, 2, False)
via(x, y, "metal1", "metal3")
rect("metal3", x, y - 0.15, junctions[0] + 0.15, y + 0.15)
rect("metal3", junctions[0] - 0.15, y - 0.15, junctions[0] + 0.15, BANK_Y + 1.15)
via(junctions[0], BANK_Y + 1.0, "metal1", "metal3")
label("t16", "metal3", junctions[0], y)

drawing.write()

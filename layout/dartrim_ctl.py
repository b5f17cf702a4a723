import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

# nmos origins of the two inverters; each pmos sits 0.05 um right so that the gates line up
INVERTERS = [(2.57, "en", "enb"), (5.57, "enb", "en_buf")]
NY, PY = 1.6, 3.9
GATE_Y = 3.22
WIDTH, HEIGHT = 10.7, 8.02

drawing = Drawing("dartrim_ctl")
rect, place, device = drawing.rect, drawing.place, drawing.device
via, gate_contact = drawing.via, drawing.gate_contact

# inverters
nmos = device("nmosHV", w="1u", l="0.6u", ng=1)
pmos = device("pmosHV", w="2u", l="0.5u", ng=1)
for x, _, _ in INVERTERS:
    place(nmos, x, NY)
    place(pmos, x + 0.05, PY)
    rect("poly", x + 0.39, NY + 1.1, x + 0.89, PY - 0.1)
    gate_contact(x + 0.64, GATE_Y, rows=1)
    rect("metal1", x + 1.0, NY, x + 1.21, PY + 2.0)
    rect("metal1", x + 0.07, NY - 0.7, x + 0.23, NY)
    rect("metal1", x + 0.12, PY + 2.0, x + 0.28, PY + 2.6)

# en in from the left, enb across to the second gate
rect("metal1", 0.55, GATE_Y - 0.12, 3.34, GATE_Y + 0.12)
rect("metal1", 0.55, GATE_Y - 0.12, 0.85, 4.1)
rect("metal1", 3.57, GATE_Y - 0.12, 6.34, GATE_Y + 0.12)

# ties
place(device("ptap1", w="9.9u", l="0.78u"), 0.3, 0.3)
place(device("ntap1", w="7.7u", l="1u"), 2.3, 6.4)
rect("nwell", 1.6, 3.25, WIDTH, HEIGHT)
rect("thickox", 0, 0, WIDTH, HEIGHT)

# pads
pads = {"vss": (0.7, 0.7), "enb": (3.7, 0.7), "en_buf": (6.7, 0.7), "vdd": (9.7, 0.7), "en": (0.7, 4.0)}
for net, (x, y) in pads.items():
    drawing.pad(net, x, y)
via(0.7, 0.69, "metal1", "metal3")
via(0.7, 4.0, "metal1", "metal3")
for net, x in (("enb", 3.7), ("en_buf", 6.7)):
    via(x, 2.1, "metal1", "metal3")
    rect("metal3", x - 0.15, 0.7, x + 0.15, 2.1)
via(9.7, 6.9, "metal1", "metal3")
rect("metal3", 9.55, 0.7, 9.85, 6.9)

drawing.write()

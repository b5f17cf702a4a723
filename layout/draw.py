import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path += [
    KIT + "/libs.tech/klayout/python",
    KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python",
]

# the kit's pcell library writes and deletes its preprocessed modules under fixed names in the
# temporary folder, so draws that run side by side (the fault copies) each take a folder of their own
tempfile.tempdir = tempfile.mkdtemp(prefix="dartrim-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "thickox": (44, 0),
    "extblock": (111, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
NPN_PITCH = (6.7, 7.11)


class Drawing:
    # one top cell drawn from the kit's pcells and cells, written to build/gds

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self._kit_cells = None

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer[name]).insert(box)

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.DTrans(rotation, mirror, x, y)
        return self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def device(self, name, **params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def label(self, net, metal, x, y):
        number, _ = LAYERS[metal]
        text = db.DText(net, db.DTrans(db.DVector(x, y)))
        self.top.shapes(self.layout.layer(number, 25)).insert(text)

    def pin(self, net, metal, x1, y1, x2, y2):
        # a strap that is a pin along its whole length; magic takes a port's lef geometry from the
        # shape under its label, which is the pin-purpose rectangle where there is one
        number, _ = LAYERS[metal]
        self.rect(metal, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
        self.label(net, metal, (x1 + x2) / 2, (y1 + y2) / 2)

    def pad(self, net, x, y):
        # a port's 1.2 um metal3 pad, labelled at its centre, where the macro's assembly finds it
        self.rect("metal3", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
        self.label(net, "metal3", x, y)

    def via(self, x, y, lower, upper):
        # a pad that no wire continues must still meet the minimum area of Metal2 to Metal5
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            inner = first < level < last
            half_x, half_y = (0.31, 0.12) if inner else (0.145, 0.105)
            self.rect(METALS[level], x - half_x, y - half_y, x + half_x, y + half_y)
        for level in range(first, last):
            self.rect(f"via{level + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def gate_contact(self, x, y, columns=1, rows=4):
        cell = self.device("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=columns, vn_rows=rows)
        self.place(cell, x, y)

    def mos(self, kind, width, length, x, y):
        # one gate lying along x: active from (x, y) to (x + length + 0.68, y + width), with contact
        # strips 0.07 to 0.23 in from each end; returns the centres of the two strips
        self.place(self.device(kind, w=f"{width}u", l=f"{length}u", ng=1), x, y)
        return x + 0.15, x + length + 0.53

    def tab(self, x, y, low=False):
        # poly tab off a gate edge at y, with one contact 0.55 um beyond it; returns the contact's y
        sign = -1 if low else 1
        self.rect("poly", x - 0.25, y - sign * 0.1, x + 0.25, y + sign * 0.8)
        self.gate_contact(x, y + sign * 0.55, rows=1)
        return y + sign * 0.55

    def finger(self, kind, width, length, x, y):
        # one gate turned upright: active from (x, y) to (x + width, y + length + 0.68)
        self.place(self.device(kind, w=f"{width}u", l=f"{length}u", ng=1), x + width, y, 1)

    def contact_column(self, x, y1, y2):
        y = y1
        while y + 0.16 <= y2 + 1e-6:
            self.rect("cont", x - 0.08, y, x + 0.08, y + 0.16)
            y += 0.4

    def kit_cell(self, name):
        # a cell of the kit's sg13g2_pr library, copied in once; the npn13G2 is 6.7 by 7.11 um with
        # its emitter at the centre, base 1.14 um below and collector 1.13 um above, on Metal1
        if self._kit_cells is None:
            self._kit_cells = db.Layout()
            self._kit_cells.read(KIT + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
        cell = self.layout.cell(name)
        if cell is None:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self._kit_cells.cell(name))
        return cell

    def write(self, folder="build/gds"):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path)
        return path

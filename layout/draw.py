import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT_PYTHON = os.path.join(KIT, "libs.tech/klayout/python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
PIN = 2      # datatype of a metal's pin shape
TEXT = 25    # datatype of a metal's label


def dbu(value):
    # Coordinates snap to the 5 nm grid before they become database units.
    return int(round(value * 200)) * 5


class Drawing:
    """A top cell in a layout of its own, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}

    def layer(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.layers[layer]

    def shape(self, layer, x1, y1, x2, y2):
        box = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        self.cell.shapes(self.layer(layer)).insert(box)

    def square(self, layer, x, y, size):
        self.shape(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y):
        self.shape((layer[0], PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        text = db.Text(net, db.Trans(db.Point(dbu(x), dbu(y))))
        self.cell.shapes(self.layer((layer[0], TEXT))).insert(text)

    def pcell(self, name, params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def insert(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(dbu(x), dbu(y)))))

    def place(self, name, params, x, y):
        cell = self.pcell(name, params)
        self.insert(cell, x, y)
        return cell

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)

import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT_PYTHON = os.path.join(KIT, "libs.tech/klayout/python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

# The kit's PCell library writes each preprocessed module to the temporary folder under a fixed
# name and deletes it once loaded, so two scripts that start together (two fault builds) can
# delete each other's file. Each script gives the library a temporary folder of its own.
PCELL_TMP = tempfile.mkdtemp(prefix="sg13g2-pcells-")
tempfile.tempdir = PCELL_TMP
atexit.register(shutil.rmtree, PCELL_TMP, True)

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

    def mos(self, model, w, l, ng, x, gate_edge, gate_up, wire=0.26):
        """Place a MOS whose activ starts at x and meets gate_edge on its gate side, and draw the
        contacted gate bar there. Returns the stripe centres, the device centre and the far edge."""
        cell = self.pcell(model[-4:], {"model": model, "w": f"{w}u", "l": f"{l}u", "ng": ng})
        height = cell.bbox_per_layer(self.layer(ACTIV)).height() * self.layout.dbu
        y = gate_edge - height if gate_up else gate_edge
        self.insert(cell, x, y)
        finger_pitch = l + 0.38
        stripes = [x + 0.15 + i * finger_pitch for i in range(ng + 1)]
        fingers = [x + 0.34 + i * finger_pitch for i in range(ng)]
        sign = 1 if gate_up else -1
        for finger in fingers:
            self.shape(GATPOLY, finger, gate_edge, finger + l, gate_edge + sign * 0.48)
            self.shape(CONT, finger + l / 2 - 0.08, gate_edge + sign * 0.25, finger + l / 2 + 0.08,
                       gate_edge + sign * 0.41)
        self.shape(GATPOLY, fingers[0] - 0.1, gate_edge + sign * 0.18, fingers[-1] + l + 0.1, gate_edge + sign * 0.48)
        self.shape(METAL1, fingers[0] + l / 2 - wire / 2, gate_edge + sign * 0.20,
                   fingers[-1] + l / 2 + wire / 2, gate_edge + sign * 0.46)
        return stripes, (stripes[0] + stripes[-1]) / 2, gate_edge - sign * height

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)

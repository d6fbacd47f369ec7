import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

LEAVES = sys.argv[1] if len(sys.argv) > 1 else "build/layout"

# LAYERS
METAL1, METAL2, METAL3, METAL4, METAL5, TOP1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3 = (19, 0), (29, 0), (49, 0)
PIN = {METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2)}
TEXT = {METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}
VIA = 0.19

# COUPLING CAPACITORS
# Side of each cap_cmim square, as in design/ifchain.spice, from the input to the fifth stage.
CAPS = [("in", 46.2), ("c1", 32.7), ("c2", 25.8), ("c3", 25.8), ("c4", 32.7)]
STAGE_CELLS = ["stage1", "stage2", "stage3", "stage3", "stage2"]
CAP_INNER_EDGE = 10.0   # clear of the control block and the buses on the axis

# BUSES
# Metal4 along the axis, each control line continuing its own track of the control block, so the
# lines sit between the p and n halves and couple into both alike.
CONTROL_OFFSET = -9.08
BUS_WIDTH = 0.4
SUPPLY = {"vdd": 3.6, "vss": -3.6}
SUPPLY_WIDTH = 1.2


def dbu(value):
    return int(round(value * 200)) * 5


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ifchain")
layers = {}


def shape(layer, x1, y1, x2, y2):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def square(layer, x, y, size):
    shape(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, net, x, y):
    shape(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    if TEXT[layer] not in layers:
        layers[TEXT[layer]] = layout.layer(*TEXT[layer])
    top.shapes(layers[TEXT[layer]]).insert(db.Text(net, db.Trans(db.Point(dbu(x), dbu(y)))))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(dbu(x), dbu(y)))))
    return cell


def stack(bottom, top_layer, x, y):
    pcell("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": 2, "vn_rows": 2,
                        "vt1_columns": 1, "vt1_rows": 1}, x, y)


def tap(x, y):
    """Metal2 track of a leaf up to a Metal4 bus."""
    square(VIA2, x, y, VIA)
    shape(METAL3, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    square(VIA3, x, y, VIA)


sources = {}


class Leaf:
    """A leaf cell's GDS placed in the strip, with its port labels moved along."""

    def __init__(self, name, rotation, x, y):
        if name not in sources:
            source = db.Layout()
            source.read(os.path.join(LEAVES, f"{name}.gds"))
            cell = layout.create_cell(name)
            cell.copy_tree(source.top_cell())
            sources[name] = (source, cell)
        source, cell = sources[name]
        self.trans = db.DCplxTrans(1.0, rotation, False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.box = self.trans * source.top_cell().dbbox()
        self.ports = {}
        for layer_index in source.layer_indexes():
            if source.get_info(layer_index).datatype != 25:
                continue
            for text in source.top_cell().shapes(layer_index).each():
                point = self.trans * db.DPoint(text.dtext.trans.disp.x, text.dtext.trans.disp.y)
                self.ports[text.dtext.string] = (point.x, point.y)

    def x(self, port):
        return self.ports[port][0]

    def y(self, port):
        return self.ports[port][1]


def capacitor(side, x, y_inner, sign):
    """One cap_cmim with its top plate up. Returns its box."""
    y = y_inner if sign > 0 else -y_inner - side
    pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    return x, y, x + side, y + side


def bottom_plate(box, y, x_stack):
    """Metal5 strip from the bottom plate out to a Metal3 stack left of the capacitor."""
    shape(METAL5, x_stack - 0.35, y - 0.5, box[0], y + 0.5)
    stack("Metal3", "Metal5", x_stack, y)


def top_plate(box, y, x_stack):
    """TopMetal1 from the top plate out to a Metal3 stack right of the capacitor."""
    shape(TOP1, box[2] - 2.0, y - 0.82, x_stack + 0.82, y + 0.82)
    stack("Metal3", "TopMetal1", x_stack, y)


# CONTROL BLOCK
control = Leaf("control", 0, 0.0, CONTROL_OFFSET)
control_right = control.box.right
bus_start = control.x("en_o")
for net in ("en_o", "en_b", "pre_o", "pre_b", "rel_o", "rel_b"):
    square(VIA3, bus_start, control.y(net), VIA)

# INPUT CAPACITORS AND STAGES
# Each stage is turned so its p side lies above the axis. Its inputs enter from the left on their
# own Metal3 risers and its outputs leave to the right on theirs.
x = 0.0
stages = []
previous = None
for (cap_name, side), cell_name in zip(CAPS, STAGE_CELLS):
    stage_y = {}
    for sign in (1, -1):
        box = capacitor(side, x + 2.5, CAP_INNER_EDGE if cap_name == "in" else 6.0, sign)
        stage_y[sign] = box
    x_in_stack = x + 2.5 + side + 1.2
    x_stage = x_in_stack + 1.2
    stage = Leaf(cell_name, 270, x_stage - 0.0, 0.0)
    for sign, polarity in ((1, "p"), (-1, "n")):
        box = stage_y[sign]
        y_in = stage.y("in" + polarity)
        top_plate(box, y_in, x_in_stack)
        shape(METAL3, x_in_stack, y_in - 0.2, stage.x("in" + polarity), y_in + 0.2)
        if previous is None:
            bottom_plate(box, y_in, x + 1.0)
            label(METAL5, "in" + polarity, x + 0.8, y_in)
        else:
            y_out = previous.y("out" + polarity)
            bottom_plate(box, y_out, x + 1.0)
            shape(METAL3, previous.x("out" + polarity), y_out - 0.2, x + 1.0, y_out + 0.2)
    stages.append(stage)
    previous = stage
    x = stage.box.right + 0.5

strip_right = x

# BUS LINES AND TAPS
for net in ("en_o", "en_b", "pre_o", "pre_b", "rel_o", "rel_b"):
    y = control.y(net)
    shape(METAL4, bus_start - 0.2, y - BUS_WIDTH / 2, strip_right, y + BUS_WIDTH / 2)
for net, y in SUPPLY.items():
    shape(METAL4, bus_start, y - SUPPLY_WIDTH / 2, strip_right, y + SUPPLY_WIDTH / 2)
for stage in stages:
    for port, net in (("en", "en_o"), ("en_b", "en_b"), ("pre", "pre_o"), ("pre_b", "pre_b")):
        tap(stage.x(port), control.y(net))
    for net, y in SUPPLY.items():
        for offset in (-0.45, 0, 0.45):
            square(VIA2, stage.x(net), y + offset, VIA)
            square(VIA3, stage.x(net), y + offset, VIA)
        shape(METAL3, stage.x(net) - 0.15, y - 0.6, stage.x(net) + 0.15, y + 0.6)

# CONTROL SUPPLY
# The block's rails run out to the right and rise to the supply buses past its last track.
for net, x_riser in (("vss", control_right + 1.5), ("vdd", control_right + 2.2)):
    y_rail = control.y(net)
    shape(METAL1, control_right - 0.5, y_rail - 0.22, x_riser + 0.2, y_rail + 0.22)
    square(VIA1, x_riser, y_rail, VIA)
    shape(METAL2, x_riser - 0.15, y_rail - 0.2, x_riser + 0.15, SUPPLY[net] + 0.2 * (1 if SUPPLY[net] > y_rail else -1))
    tap(x_riser, SUPPLY[net])

# PORTS
for net in ("en", "pre", "rel"):
    label(METAL3, net, control.x(net), control.y(net))
for net, y in SUPPLY.items():
    label(METAL4, net, strip_right - 0.5, y)

out = sys.argv[2] if len(sys.argv) > 2 else "build/layout/ifchain.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)

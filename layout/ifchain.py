import os
import sys

import klayout.db as db

from draw import METAL1, METAL2, METAL3, METAL4, METAL5, TEXT, TOPMETAL1, VIA1, VIA2, VIA3, VIA4, Drawing

LEAVES = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
VIA = 0.19

# COUPLING CAPACITORS
# Side of each cap_cmim square, as in design/ifchain.spice, from the input to the fifth stage.
CAPS = [("in", 46.2), ("c1", 32.7), ("c2", 25.8), ("c3", 25.8), ("c4", 32.7)]
STAGE_CELLS = ["stage1", "stage2", "stage3", "stage3", "stage2"]
INPUT_INNER_EDGE = 10.0      # clear of the control block on the axis
COUPLING_INNER_EDGE = 9.0    # clear of the supply buses

# BUSES
# Metal4 along the axis, each control line continuing its own track of the control block, so the
# lines sit between the p and n halves and couple into both alike.
CONTROL_OFFSET = -9.08
CONTROL_RIGHT = 45.62
BUS_WIDTH = 0.4
SUPPLY = {"vdd": 5.6, "vss": -5.6}
SUPPLY_WIDTH = 6.0   # about 8 ohm of Metal4 along the strip

top = Drawing("ifchain")


def stack(bottom, top_layer, x, y):
    top.place("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": 2, "vn_rows": 2,
                            "vt1_columns": 1, "vt1_rows": 1}, x, y)


def tap(x, y):
    """Metal2 track of a leaf up to a Metal4 bus."""
    top.square(VIA2, x, y, VIA)
    top.shape(METAL3, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    top.square(VIA3, x, y, VIA)


sources = {}


def source(name):
    """A leaf's own layout, its cell copied into the strip, and its port labels in its own um."""
    if name not in sources:
        leaf = db.Layout()
        leaf.read(os.path.join(LEAVES, f"{name}.gds"))
        cell = top.layout.create_cell(name)
        cell.copy_tree(leaf.top_cell())
        ports = {}
        for layer_index in leaf.layer_indexes():
            if leaf.get_info(layer_index).datatype != TEXT:
                continue
            for text in leaf.top_cell().shapes(layer_index).each():
                position = text.dtext.trans.disp
                ports.setdefault(text.dtext.string, []).append(db.DPoint(position.x, position.y))
        sources[name] = (cell, leaf.top_cell().dbbox(), ports)
    return sources[name]


class Leaf:
    """A leaf cell placed in the strip, with its port labels moved along."""

    def __init__(self, name, rotation, x, y):
        cell, box, ports = source(name)
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        top.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.box = trans * box
        self.ports = {port: [trans * point for point in points] for port, points in ports.items()}

    def x(self, port, index=0):
        return self.ports[port][index].x

    def y(self, port, index=0):
        return self.ports[port][index].y


def capacitor(side, x, y_inner, sign):
    """One cap_cmim with its top plate up. Returns its box."""
    y = y_inner if sign > 0 else -y_inner - side
    top.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    return x, y, x + side, y + side


def bottom_plate(box, y, x_stack):
    """Metal5 strip from the bottom plate out to a Metal3 stack left of the capacitor."""
    top.shape(METAL5, x_stack - 0.35, y - 0.5, box[0], y + 0.5)
    stack("Metal3", "Metal5", x_stack, y)


def top_plate(box, y, x_stack):
    """TopMetal1 from the top plate out to a Metal3 stack right of the capacitor."""
    top.shape(TOPMETAL1, box[2] - 2.0, y - 0.82, x_stack + 0.82, y + 0.82)
    stack("Metal3", "TopMetal1", x_stack, y)


# CONTROL BLOCK
# Placed by its right edge, so the block grows to the left and the buses keep their start.
_, control_box, _ = source("control")
control = Leaf("control", 0, CONTROL_RIGHT - control_box.right, CONTROL_OFFSET)
control_right = control.box.right
bus_start = control.x("en_o")
for net in ("en_o", "en_b", "pre_o", "pre_b", "rel_o", "rel_b"):
    top.square(VIA3, bus_start, control.y(net), VIA)

# INPUT CAPACITORS AND STAGES
# Each stage is turned so its p side lies above the axis. Its inputs enter from the left on their
# own Metal3 risers and its outputs leave to the right on theirs.
x = 0.0
stages = []
previous = None
for (cap_name, side), cell_name in zip(CAPS, STAGE_CELLS):
    inner_edge = INPUT_INNER_EDGE if cap_name == "in" else COUPLING_INNER_EDGE
    boxes = {sign: capacitor(side, x + 2.5, inner_edge, sign) for sign in (1, -1)}
    x_in_stack = x + 2.5 + side + 1.2
    x_stage = x_in_stack + 1.2
    stage = Leaf(cell_name, 270, x_stage, 0.0)
    for sign, polarity in ((1, "p"), (-1, "n")):
        box = boxes[sign]
        y_in = stage.y("in" + polarity)
        top_plate(box, y_in, x_in_stack)
        top.shape(METAL3, x_in_stack, y_in - 0.2, stage.x("in" + polarity), y_in + 0.2)
        if previous is None:
            bottom_plate(box, y_in, x + 1.0)
            top.label(METAL5, "in" + polarity, x + 0.8, y_in)
        else:
            y_out = previous.y("out" + polarity)
            bottom_plate(box, y_out, x + 1.0)
            top.shape(METAL3, previous.x("out" + polarity), y_out - 0.2, x + 1.0, y_out + 0.2)
    stages.append(stage)
    previous = stage
    x = stage.box.right + 0.5

stage5 = stages[-1]

# DETECTOR
# The fifth stage's outputs drop beside the axis to the rectifier inputs. Between the two cells,
# Metal5 risers lift each control line from its bus to a Metal4 track above the rectifier, whose
# control ports face up. The bias mirror stands right of the rectifier, under the same tracks.
x_drop = stage5.box.right + 1.0
RISERS = ["en_o", "en_b", "rel_o", "rel_b", "pre_o", "vdd", "vss"]
x_riser = {net: x_drop + 1.2 + 0.8 * i for i, net in enumerate(RISERS)}
x_vss_down = x_drop + 1.2 + 0.8 * len(RISERS)
x_rectifier = x_vss_down + 1.5
_, _, rectifier_ports = source("rectifier")
rectifier = Leaf("rectifier", 0, x_rectifier, -(rectifier_ports["inp"][0].y + rectifier_ports["inn"][0].y) / 2)

TRACKS = RISERS + ["tail", "tail_ref"]
track_y = {net: rectifier.box.top + 1.2 + 0.8 * i for i, net in enumerate(TRACKS)}
bus_y = dict(SUPPLY, **{net: control.y(net) for net in ("en_o", "en_b", "pre_o", "pre_b", "rel_o", "rel_b")})

_, bias_box, _ = source("bias_mirror")
x_bias = rectifier.box.right + 6.0
bias = Leaf("bias_mirror", 0, x_bias, rectifier.box.top - bias_box.height() - 0.5)
strip_right = bias.box.right + 3.0


def via4(x, y):
    top.square(VIA4, x, y, VIA)


def riser(x, y_from, y_to):
    """Metal5 from a Metal4 line at y_from to one at y_to."""
    via4(x, y_from)
    via4(x, y_to)
    top.shape(METAL5, x - 0.15, min(y_from, y_to) - 0.2, x + 0.15, max(y_from, y_to) + 0.2)


def track(net, x1, x2):
    y = track_y[net]
    top.shape(METAL4, min(x1, x2) - 0.25, y - 0.2, max(x1, x2) + 0.25, y + 0.2)


def drop(net, x, y_port):
    """Metal3 from a track down (or up) to a port, ending on the port's own line."""
    y = track_y[net]
    top.square(VIA3, x, y, VIA)
    top.shape(METAL3, x - 0.2, min(y, y_port) - 0.2, x + 0.2, max(y, y_port) + 0.2)


def side_port(net, x_port, y_port, x_turn):
    """Metal2 from a side port out to a Metal3 drop at x_turn."""
    top.shape(METAL2, min(x_port, x_turn) - 0.2, y_port - 0.2, max(x_port, x_turn) + 0.2, y_port + 0.2)
    top.square(VIA2, x_turn, y_port, VIA)
    drop(net, x_turn, y_port)


for polarity in ("p", "n"):
    y_out = stage5.y("out" + polarity)
    y_in = rectifier.y("in" + polarity)
    top.shape(METAL3, stage5.x("out" + polarity), y_out - 0.2, x_drop + 0.2, y_out + 0.2)
    top.shape(METAL3, x_drop - 0.2, min(y_in, y_out) - 0.2, x_drop + 0.2, max(y_in, y_out) + 0.2)
    top.square(VIA2, x_drop, y_in, VIA)
    top.shape(METAL2, x_drop - 0.2, y_in - 0.2, rectifier.x("in" + polarity), y_in + 0.2)

for net in RISERS:
    riser(x_riser[net], bus_y[net], track_y[net])

# Rectifier ports on the top edge, and the vss port on the bottom edge fed from below.
rectifier_nets = {"en": "en_o", "en_b": "en_b", "rel": "rel_o", "rel_b": "rel_b", "pre": "pre_o",
                  "vdd": "vdd", "tail": "tail", "tail_ref": "tail_ref"}
for port, net in rectifier_nets.items():
    for index in range(len(rectifier.ports[port])):
        drop(net, rectifier.x(port, index), rectifier.y(port, index))
y_vss_low = rectifier.box.bottom - 1.0
riser(x_vss_down, bus_y["vss"], y_vss_low)
top.shape(METAL4, x_vss_down - 0.25, y_vss_low - 0.2, rectifier.x("vss") + 0.25, y_vss_low + 0.2)
top.square(VIA3, rectifier.x("vss"), y_vss_low, VIA)
top.shape(METAL3, rectifier.x("vss") - 0.2, y_vss_low - 0.2, rectifier.x("vss") + 0.2, rectifier.y("vss") + 0.2)

# Bias mirror ports on its sides, tail and tail_ref brought back over it.
bias_turns = {"en": ("en_o", 1.0), "en_b": ("en_b", 2.0), "vss": ("vss", 3.0), "iref": (None, 4.0)}
for port, (net, offset) in bias_turns.items():
    if net:
        side_port(net, bias.x(port), bias.y(port), x_bias - offset)
x_iref = x_bias - bias_turns["iref"][1]
top.shape(METAL2, x_iref - 0.2, bias.y("iref") - 0.2, bias.x("iref") + 0.2, bias.y("iref") + 0.2)
top.square(VIA2, x_iref, bias.y("iref"), VIA)
top.shape(METAL3, x_iref - 0.2, bias.y("iref") - 0.2, x_iref + 0.2, stages[0].box.top)
tail_turns = {"tail": bias.box.right + 1.0, "tail_ref": bias.box.right + 2.0}
for port, x_turn in tail_turns.items():
    side_port(port, bias.x(port), bias.y(port), x_turn)

for net in TRACKS:
    ends = [x_riser[net] if net in x_riser else tail_turns[net]]
    ends += [rectifier.x(port, index) for port, name in rectifier_nets.items() if name == net
             for index in range(len(rectifier.ports[port]))]
    ends += [x_bias - offset for name, offset in bias_turns.values() if name == net]
    track(net, min(ends), max(ends))

for net in ("det", "det_ref"):
    y = rectifier.y(net)
    top.shape(METAL2, rectifier.x(net) - 0.2, y - 0.2, strip_right, y + 0.2)

# BUS LINES AND TAPS
bus_end = x_vss_down + 0.3
for net in ("en_o", "en_b", "pre_o", "pre_b", "rel_o", "rel_b"):
    y = control.y(net)
    top.shape(METAL4, bus_start - 0.2, y - BUS_WIDTH / 2, bus_end, y + BUS_WIDTH / 2)
for net, y in SUPPLY.items():
    top.shape(METAL4, bus_start, y - SUPPLY_WIDTH / 2, bus_end, y + SUPPLY_WIDTH / 2)
for stage in stages:
    for port, net in (("en", "en_o"), ("en_b", "en_b"), ("pre", "pre_o"), ("pre_b", "pre_b")):
        tap(stage.x(port), control.y(net))
    for net, y in SUPPLY.items():
        for offset in (-1.8, -1.2, -0.6, 0, 0.6, 1.2, 1.8):
            top.square(VIA2, stage.x(net), y + offset, VIA)
            top.square(VIA3, stage.x(net), y + offset, VIA)
        top.shape(METAL3, stage.x(net) - 0.15, y - 2.0, stage.x(net) + 0.15, y + 2.0)

# CONTROL SUPPLY
# The block's rails run out to the right and rise to the supply buses past its last track. The
# drivers draw about 2 mA at each precharge edge, so every step of the riser is a via array: a single
# via of each kind would put about 30 ohm in their supply.
def via_array(layer, x, y, columns, rows):
    for i in range(columns):
        for j in range(rows):
            top.square(layer, x + (i - (columns - 1) / 2) * 0.5, y + (j - (rows - 1) / 2) * 0.5, VIA)


for net, x_rail_riser in (("vss", control_right + 1.4), ("vdd", control_right + 3.2)):
    y_rail = control.y(net)
    toward_bus = 1 if SUPPLY[net] > y_rail else -1
    y_pad = y_rail + toward_bus * 0.75
    top.shape(METAL1, control_right - 0.5, y_rail - toward_bus * 0.22, x_rail_riser, y_pad)
    top.shape(METAL1, x_rail_riser - 0.7, y_pad - 0.95, x_rail_riser + 0.7, y_pad + 0.95)
    via_array(VIA1, x_rail_riser, y_pad, 3, 4)
    top.shape(METAL2, x_rail_riser - 0.7, y_pad - toward_bus * 0.95, x_rail_riser + 0.7, SUPPLY[net] + toward_bus * 0.95)
    via_array(VIA2, x_rail_riser, SUPPLY[net], 3, 4)
    top.shape(METAL3, x_rail_riser - 0.7, SUPPLY[net] - 0.95, x_rail_riser + 0.7, SUPPLY[net] + 0.95)
    via_array(VIA3, x_rail_riser, SUPPLY[net], 3, 4)

# PORTS
for net in ("en", "pre", "rel"):
    top.label(METAL3, net, control.x(net), control.y(net))
for net, y in SUPPLY.items():
    top.label(METAL4, net, bus_end - 0.5, y)
for net in ("det", "det_ref"):
    top.label(METAL2, net, strip_right - 0.2, rectifier.y(net))
top.label(METAL3, "iref", x_iref, stages[0].box.top - 0.2)

top.write(sys.argv[2] if len(sys.argv) > 2 else "build/layout/ifchain.gds")

import os
import sys

import klayout.db as db

from draw import KIT, METAL1, METAL2, METAL3, VIA1, VIA2, Drawing

STDCELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# CELL ROW
# Instance, kit cell, input net, output net, from left to right. Each signal's true and complement
# chains stand together, so their wires stay short and alike. The precharge drivers sit at the right
# end, next to the supply risers, because they draw the largest current at the release.
ROW = [
    ("rel_t1", "inv_1", "rel", "rel_t"), ("rel_t2", "inv_1", "rel_t", "rel_o"),
    ("rel_k1", "inv_1", "rel_o", "rel_b"), ("rel_k2", "inv_1", "rel_b", "rel_o"),
    ("rel_c1", "inv_1", "rel", "rel_c1"), ("rel_c2", "inv_1", "rel_c1", "rel_c2"), ("rel_c3", "inv_1", "rel_c2", "rel_b"),
    ("en_t1", "inv_2", "en", "en_t"), ("en_t2", "inv_8", "en_t", "en_o"),
    ("en_k1", "inv_1", "en_o", "en_b"), ("en_k2", "inv_1", "en_b", "en_o"),
    ("en_c1", "inv_4", "en", "en_c1"), ("en_c2", "inv_8", "en_c1", "en_c2"), ("en_c3", "inv_16", "en_c2", "en_b"),
    ("pre_t1", "inv_16", "pre", "pre_t"), ("pre_k1", "inv_1", "pre_o", "pre_b"), ("pre_k2", "inv_1", "pre_b", "pre_o"),
    ("pre_t2", "inv_16", "pre_t", "pre_o"), ("pre_c1", "inv_16", "pre", "pre_b"),
]
INPUTS = ["en", "pre", "rel"]
PORTS = INPUTS + ["en_o", "en_b", "pre_o", "pre_b", "rel_o", "rel_b"]

ROW_HEIGHT = 3.78
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
VIA = 0.19

top = Drawing("control")
kit = db.Layout()
kit.read(STDCELLS)


def pins(cell):
    """Centre of each signal pin's Metal1 shape, from the kit cell's pin labels."""
    boxes = [s.bbox() for s in cell.shapes(kit.layer(8, 2)).each()]
    found = {}
    for text in cell.shapes(kit.layer(8, 25)).each():
        point = text.text.trans.disp
        box = next(b for b in boxes if b.contains(db.Point(point.x, point.y)))
        found[text.text.string] = ((box.left + box.right) / 2 * kit.dbu, (box.bottom + box.top) / 2 * kit.dbu)
    return found


# TRACKS
# One Metal3 track per net above the row. Ports take the lower tracks, inputs leave the block on
# the left and outputs on the right, without crossing the inner nets' vias.
nets = PORTS + [net for _, _, a, y in ROW for net in (a, y) if net not in PORTS]
nets = list(dict.fromkeys(nets))
track_y = {net: ROW_HEIGHT + 0.9 + TRACK_PITCH * i for i, net in enumerate(nets)}

# PLACEMENT AND PIN DROPS
x = 0.0
reach = {net: [] for net in nets}
copied = {}
for _, kind, input_net, output_net in ROW:
    name = "sg13g2_" + kind
    if name not in copied:
        source = kit.cell(name)
        target = top.layout.create_cell(name)
        target.copy_tree(source)
        copied[name] = (target, pins(source), source.bbox_per_layer(kit.layer(189, 4)).width() * kit.dbu)
    target, cell_pins, width = copied[name]
    top.insert(target, x, 0)
    for pin, net in (("A", input_net), ("Y", output_net)):
        px, py = (round(value * 200) / 200 for value in (cell_pins[pin][0] + x, cell_pins[pin][1]))
        top.square(VIA1, px, py, VIA)
        top.shape(METAL2, px - 0.13, py - 0.2, px + 0.13, track_y[net] + 0.2)
        top.square(VIA2, px, track_y[net], VIA)
        reach[net].append(px)
    x += width
row_width = x

for net, xs in reach.items():
    start = -1.0 if net in INPUTS else min(xs) - 0.25
    end = row_width + 0.5 if net in PORTS and net not in INPUTS else max(xs) + 0.25
    top.shape(METAL3, start, track_y[net] - TRACK_WIDTH / 2, end, track_y[net] + TRACK_WIDTH / 2)
    if net in PORTS:
        top.label(METAL3, net, start + 0.2 if net in INPUTS else end - 0.2, track_y[net])

# SUPPLY RAILS
top.shape(METAL1, -1.0, -0.22, row_width, 0.22)
top.shape(METAL1, -1.0, ROW_HEIGHT - 0.22, row_width, ROW_HEIGHT + 0.22)
top.label(METAL1, "vss", -0.8, 0)
top.label(METAL1, "vdd", -0.8, ROW_HEIGHT)

top.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/control.gds")

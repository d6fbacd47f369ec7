import sys

from draw import CONT, GATPOLY, METAL1, METAL2, METAL3, VIA1, VIA2, Drawing

# DEVICE SIZES
# Width and length in um. Every self-cascode finger of design/bias_mirror.spice is one unit, two
# for the reference and three for each tail, so all branches are built from the same devices.
CASCODE_UNIT = (5.0, 0.3)
TRIODE_UNIT = (1.0, 0.5)
ENABLE = (2.0, 0.13)    # XMen
HOLD = (0.5, 0.13)      # XMoff

# BRANCHES
# Drain of the cascode unit and the node between the two units
BRANCHES = {
    "ref": ("gate", "mid0"),
    "main": ("tail", "mid1"),
    "replica": ("tail_ref", "mid2"),
}

# SLOTS
# Both rows follow one pattern, each slot a cascode unit above a triode unit of the same branch.
# Between the end dummies the main tail takes slots 1, 6 and 8, the replica 2, 4 and 9 and the
# reference 3 and 7, so all three centroids fall on slot 5, which holds a dummy. The replica is
# the mirror image of the main tail, so the two tails also match under a quadratic gradient.
PATTERN = ["dummy", "main", "replica", "ref", "replica", "dummy", "main", "ref", "main", "replica", "dummy"]

# PITCHES
COLUMN_GAP = 0.42
TRACK_SPACE = 0.4
WIRE = 0.26
VIA = 0.19
RISER_PITCH = 1.0
TIE = 1.0
TIE_GAP = 0.6
TIE_VIA_PITCH = 0.7
TRACK_END = 0.3         # beyond the last via of a track

# CHANNELS
# Horizontal Metal2 tracks, listed upwards. The triode row has its gates below it and the cascode
# row above it, so both rows bring their drains and sources into the middle channel, where each
# mid track joins the units of its branch. The vss tracks of the outer channels lie on the ties.
LOWER_TRACKS = [("vss", 0.6), ("gate", 0.4)]
MIDDLE_TRACKS = [(net, 0.4) for net in ("vss", "mid0", "mid1", "mid2", "gate", "tail", "tail_ref", "iref")]
UPPER_TRACKS = [("gate", 0.4), ("en", 0.4), ("en_b", 0.4), ("vss", 0.6)]
RISERS = ["gate", "vss"]
PORTS = {-1: [("middle", "iref"), ("upper", "en"), ("upper", "en_b"), ("middle", "vss")],
         1: [("middle", "tail"), ("middle", "tail_ref")]}

top = Drawing("bias_mirror")


class Channel:
    def __init__(self, foot, tracks):
        self.tracks = {}
        self.stops = {net: [] for net, _ in tracks}
        y = foot
        for net, width in tracks:
            self.tracks[net] = (y + width / 2, width / 2)
            y += width + TRACK_SPACE
        self.top = y - TRACK_SPACE

    def reach(self, net, direction):
        # far edge of a track, seen from a stub arriving in that direction
        centre, half = self.tracks[net]
        return centre + direction * half

    def draw(self, net, x1, x2):
        centre, half = self.tracks[net]
        top.shape(METAL2, x1, centre - half, x2, centre + half)


def stub(x, y_from, channel, net, direction):
    # A stub that lands beside another of its net, as the two vss stripes of a dummy slot do, meets
    # it on the track and shares its via, since a second via there would break the via space.
    top.shape(METAL1, x - WIRE / 2, y_from, x + WIRE / 2, channel.reach(net, direction))
    if all(abs(x - other) < 0.01 or abs(x - other) > 0.45 for other in channel.stops[net]):
        top.square(VIA1, x, channel.tracks[net][0], VIA)
    channel.stops[net].append(x)


def footprint(l):
    return l + 0.38 + 0.3


def transistor(w, l, x, gate_edge, gate_up):
    """Place a single-finger NMOS whose activ starts at x and meets gate_edge on its gate side, and
    draw the contacted gate there. Returns the two stripe centres, the gate centre and the far edge."""
    y = gate_edge - w if gate_up else gate_edge
    top.place("nmos", {"model": "sg13_lv_nmos", "w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y)
    finger = x + 0.34
    sign = 1 if gate_up else -1
    top.shape(GATPOLY, finger, gate_edge, finger + l, gate_edge + sign * 0.48)
    top.shape(GATPOLY, finger - 0.1, gate_edge + sign * 0.18, finger + l + 0.1, gate_edge + sign * 0.48)
    top.shape(CONT, finger + l / 2 - 0.08, gate_edge + sign * 0.25, finger + l / 2 + 0.08, gate_edge + sign * 0.41)
    top.shape(METAL1, finger + l / 2 - WIRE / 2, gate_edge + sign * 0.20,
              finger + l / 2 + WIRE / 2, gate_edge + sign * 0.46)
    return (x + 0.15, x + 0.15 + l + 0.38), finger + l / 2, gate_edge - sign * w


# VERTICAL PLAN
lower = Channel(TIE / 2 - 0.3, LOWER_TRACKS)
triode_foot = lower.top + 0.8
middle = Channel(triode_foot + TRIODE_UNIT[0] + 0.8, MIDDLE_TRACKS)
cascode_top = middle.top + 0.8 + CASCODE_UNIT[0]
upper = Channel(cascode_top + 0.8, UPPER_TRACKS)
channels = {"lower": lower, "middle": middle, "upper": upper}
y_bottom = 0.0
y_top = upper.tracks["vss"][0] + TIE / 2

# SIDE PLAN
# The enable switches stand left of the row, the risers right of it.
x_left = 0.0
x_enable = x_left + TIE + TIE_GAP
x_hold = x_enable + footprint(ENABLE[1]) + COLUMN_GAP
x_row = x_hold + footprint(HOLD[1]) + COLUMN_GAP
slot_pitch = footprint(max(CASCODE_UNIT[1], TRIODE_UNIT[1])) + COLUMN_GAP
slot_x = [x_row + i * slot_pitch for i in range(len(PATTERN))]
x_row_end = slot_x[-1] + footprint(TRIODE_UNIT[1])
riser_x = {net: x_row_end + 0.6 + RISER_PITCH * i for i, net in enumerate(RISERS)}
x_right = riser_x[RISERS[-1]] + 0.2 + TIE_GAP + TIE

# MIRROR ROWS
# The left stripe of both units carries the mid node, so the two stubs of a slot meet on its track.
for x, branch in zip(slot_x, PATTERN):
    drain, mid = BRANCHES.get(branch, ("vss", "vss"))
    gate = "vss" if branch == "dummy" else "gate"

    w, l = TRIODE_UNIT
    stripes, centre, far_edge = transistor(w, l, x, triode_foot, False)
    stub(centre, triode_foot - 0.2, lower, gate, -1)
    stub(stripes[0], far_edge - 0.2, middle, mid, 1)
    stub(stripes[1], far_edge - 0.2, middle, "vss", 1)

    w, l = CASCODE_UNIT
    stripes, centre, far_edge = transistor(w, l, x, cascode_top, True)
    stub(centre, cascode_top + 0.2, upper, gate, 1)
    stub(stripes[0], far_edge + 0.2, middle, mid, -1)
    stub(stripes[1], far_edge + 0.2, middle, drain, -1)

# INPUT GATE
for (w, l), x, gate, nets in ((ENABLE, x_enable, "en", ("iref", "gate")), (HOLD, x_hold, "en_b", ("gate", "vss"))):
    stripes, centre, far_edge = transistor(w, l, x, cascode_top, True)
    stub(centre, cascode_top + 0.2, upper, gate, 1)
    for stripe, net in zip(stripes, nets):
        stub(stripe, far_edge + 0.2, middle, net, -1)

# RISERS
for net, x in riser_x.items():
    stops = []
    for channel in channels.values():
        if net in channel.tracks:
            stops.append(channel.tracks[net][0])
            top.square(VIA2, x, stops[-1], VIA)
            channel.stops[net].append(x)
    top.shape(METAL3, x - 0.2, min(stops) - 0.2, x + 0.2, max(stops) + 0.2)

# SUBSTRATE TIES
# Bottom and top ties run the full width under the outer vss tracks, the side ties stand between
# them and meet the middle vss track.
for y in (y_bottom, y_top - TIE):
    top.place("ptap1", {"w": f"{x_right - x_left:.3f}u", "l": f"{TIE}u"}, x_left, y)
side_foot = y_bottom + TIE + 0.4
side_length = y_top - TIE - 0.4 - side_foot
for x in (x_left, x_right - TIE):
    top.place("ptap1", {"w": f"{TIE}u", "l": f"{side_length:.3f}u"}, x, side_foot)
    top.square(VIA1, x + TIE / 2, middle.tracks["vss"][0], VIA)
for channel in (lower, upper):
    taken = channel.stops["vss"]
    x = x_left + 0.5
    while x < x_right - 0.4:
        if all(abs(x - other) > 0.45 for other in taken):
            top.square(VIA1, x, channel.tracks["vss"][0], VIA)
        x += TIE_VIA_PITCH

# TRACKS
# Each track runs from its first stop to its last, and the vss and port tracks on to the edge.
edge_nets = {net: side for side, ports in PORTS.items() for _, net in ports}
for channel in channels.values():
    for net, stops in channel.stops.items():
        x1, x2 = min(stops) - TRACK_END, max(stops) + TRACK_END
        if net == "vss" or edge_nets.get(net) == -1:
            x1 = x_left
        if net == "vss" or edge_nets.get(net) == 1:
            x2 = x_right
        channel.draw(net, x1, x2)

# PORTS
for side, ports in PORTS.items():
    x = x_left + 0.3 if side < 0 else x_right - 0.3
    for channel, net in ports:
        top.label(METAL2, net, x, channels[channel].tracks[net][0])

top.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias_mirror.gds")

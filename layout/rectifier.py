import sys

import klayout.db as db

from draw import METAL1, METAL2, METAL3, METAL5, NWELL, PSD, TOPMETAL1, VIA1, VIA2, Drawing, dbu

# DEVICE SIZES
# Width, length and fingers in um, as in design/rectifier.spice. The detector and replica pairs
# are drawn one finger to a unit, so that their units can be interleaved.
SIZES = {
    ("pair", "n"): (4.0, 0.3, 1),
    ("low", "n"): (0.5, 0.3, 1),
    ("low", "p"): (0.5, 0.3, 1),
    ("reset_replica", "n"): (1.0, 0.3, 1),
    ("switch", "n"): (2.0, 0.3, 1),
    ("switch", "p"): (4.0, 0.3, 1),
    ("reset_mid", "n"): (1.0, 0.13, 1),
    ("reset_det", "n"): (0.5, 0.13, 1),
}
R_WIDTH = 0.5
RCM = (384.0, 12)   # length and segments, even so that both ends lie at the foot
R1 = (3.6, 1)       # one segment, its head brought back to the foot on Metal1
R2 = (57.5, 2)

# PITCHES
COLUMN_GAP = 0.42
TRACK_SPACE = 0.4
WIRE = 0.26
VIA = 0.19
LANE = 1.0
SEGMENT_PITCH = 1.4

# CHANNELS
# Rows of horizontal Metal2, listed upwards. A row holds several nets where their stretches do
# not meet: the input side's nets on the left and the filter's nets on the right, with each p
# net mirrored by its n twin about the middle of the lower channel. pre crosses the pairs to reach
# the replica resets, so it takes the lowest gate row alone. The en and rel row, empty over the
# pairs, then keeps its edges 1.2 um from the nearest pair gate track.
LOWER_ROWS = [(("vss",), 0.6), (("inn", "det_ref"), 0.4), (("lpn", "mid_ref"), 0.4), (("cmn", "sw_ref"), 0.4),
              (("cmp", "sw"), 0.4), (("lpp", "mid"), 0.4), (("inp", "det"), 0.4), (("vdd",), 0.4),
              (("tail_ref",), 0.4), (("tail",), 0.4)]
GATE_ROWS = [(("pre",), 0.4), (("en", "rel"), 0.4), (("inp",), 0.4), (("cmp",), 0.4), (("cmn",), 0.4),
             (("inn",), 0.4), (("en_b", "rel_b"), 0.4)]
UPPER_ROWS = [(("inp", "lpp", "lpn", "inn", "tail", "sw", "sw_ref", "tail_ref"), 0.4)]
TOP_PORTS = ["en", "en_b", "vdd", "rel", "rel_b", "tail", "tail_ref", "pre"]

# COLUMNS
# Left to right, an NMOS under a PMOS, with riser lanes between the groups. Nets are (gate, left
# stripe, right stripe). The pairs are interleaved Mp Mrp Mrn Mn | Mn Mrn Mrp Mp, the right half
# mirrored, so every device has one unit in each half and a gradient moves tail and tail_ref alike.
# A vdd lane stands on each side of the filter switches, so that tail and tail_ref, which rise
# over those switches to the top edge, see the same neighbours. Otherwise rel_b lies next to one
# and pre next to the other, and their edges give each a different charge.
UNITS = {"p": ("inp", "tail"), "rp": ("cmp", "tail_ref"), "rn": ("cmn", "tail_ref"), "n": ("inn", "tail")}
PAIR_ORDER = ["p", "rp", "rn", "n", "n", "rn", "rp", "p"]
DUMMY = ("vss", "vss", "vss")

columns = [
    ("lane", "en"), ("lane", "en_b"),
    ("low", ("en", "inp", "lpp"), ("en_b", "inp", "lpp")),
    ("low", ("en", "lpn", "inn"), ("en_b", "lpn", "inn")),
    ("reset_replica", ("pre", "inp", "cmp"), None),
    ("reset_replica", ("pre", "cmn", "inn"), None),
    ("lane", "cmp"), ("lane", "cmn"),
    ("pair", DUMMY, None),
]
for index, unit in enumerate(PAIR_ORDER):
    gate_net, source = UNITS[unit]
    nets = (gate_net, source, "vdd") if index < len(PAIR_ORDER) // 2 else (gate_net, "vdd", source)
    columns.append(("pair", nets, None))
columns += [
    ("pair", DUMMY, None),
    ("lane", "rel"), ("lane", "rel_b"), ("lane", "vdd"),
    ("switch", ("rel", "tail", "sw"), ("rel_b", "tail", "sw")),
    ("switch", ("rel", "sw_ref", "tail_ref"), ("rel_b", "sw_ref", "tail_ref")),
    ("lane", "vdd"), ("lane", "pre"),
    ("reset_mid", ("pre", "mid", "mid_ref"), None),
    ("reset_det", ("pre", "det", "det_ref"), None),
]

# CAPACITOR PLAN
# MIM left edge and size in um. Each top plate is strapped on TopMetal1 to a via stack above its
# right end, where a Metal3 drop from the net's lower track can reach it without meeting a riser.
# The kit insets the top plate by only 0.05 um on the large size, so C1 and C1r stand 1.8 um
# apart for the TopMetal1 space, against 1.2 um in the small row.
SMALL_ROW_TOP = -2.2
CAPS = [
    ("cmp", 14.0, 8.2, "small"), ("cmn", 23.4, 8.2, "small"),     # XClp, XCln
    ("det", 45.8, 14.8, "small"), ("det_ref", 61.8, 14.8, "small"),   # XC2, XC2r
    ("mid", 15.8, 31.6, "large"), ("mid_ref", 49.2, 31.6, "large"),   # XC1, XC1r
]
STRAP_INSET = 1.3   # stack centre from the MIM's right edge, the strap inside every size's top plate
STACK_RISE = 1.2    # stack centre above the MIM, its Metal5 clear of the plate
PLATE = 0.6         # Metal5 beyond the MIM
VSS_TABS = [17.0, 26.0, 52.8, 68.8]   # Metal5 from the small row's plates up to the substrate tie
VSS_PORT_X = 40.0

top = Drawing("rectifier")


class Channel:
    def __init__(self, foot, rows):
        self.tracks = {}
        self.stops = {}
        y = foot
        for nets, width in rows:
            for net in nets:
                self.tracks[net] = (y + width / 2, width / 2)
                self.stops[net] = []
            y += width + TRACK_SPACE
        self.rows = rows
        self.top = y - TRACK_SPACE

    def reach(self, net, direction):
        # far edge of a track, seen from a stub arriving in that direction
        centre, half = self.tracks[net]
        return centre + direction * half

    def draw(self):
        # Each track runs only from its first stop to its last.
        for nets, _ in self.rows:
            spans = sorted((min(self.stops[net]) - 0.2, max(self.stops[net]) + 0.2, net) for net in nets)
            for (_, end, net), (start, _, other) in zip(spans, spans[1:]):
                assert start - end >= 0.21, f"{net} and {other} meet in their row"
            for x1, x2, net in spans:
                centre, half = self.tracks[net]
                top.shape(METAL2, x1, centre - half, x2, centre + half)


def stub(x, y_from, channel, net, direction):
    y_to = channel.reach(net, direction)
    top.shape(METAL1, x - WIRE / 2, y_from, x + WIRE / 2, y_to)
    top.square(VIA1, x, channel.tracks[net][0], VIA)
    channel.stops[net].append(x)


def footprint(kind):
    if kind == "lane":
        return LANE
    return max(ng * (l + 0.38) + 0.3 for (name, _), (_, l, ng) in SIZES.items() if name == kind)


# SIDE PLAN
# The long replica resistors stand left of the device row and the filter resistors right of it.
x_cm = 1.0
cm_slots = 2 * RCM[1]
x = x_cm + SEGMENT_PITCH * (cm_slots - 1) + R_WIDTH + 0.2 + 0.5
column_x = []
for entry in columns:
    column_x.append(x)
    x += footprint(entry[0]) + COLUMN_GAP
x_filter = x + 0.45
filter_slots = 2 * (R1[1] + 1) + 2 * R2[1]
width = x_filter + SEGMENT_PITCH * (filter_slots - 1) + R_WIDTH + 1.1

# VERTICAL PLAN
tie_height = 1.0
lower = Channel(tie_height / 2 - 0.3, LOWER_ROWS)
tall_n = max(w for (_, polarity), (w, _, _) in SIZES.items() if polarity == "n")
tall_p = max(w for (_, polarity), (w, _, _) in SIZES.items() if polarity == "p")
n_top = lower.top + 0.8 + tall_n
gate = Channel(n_top + 0.8, GATE_ROWS)
p_foot = gate.top + 0.8
upper = Channel(p_foot + tall_p + 0.8, UPPER_ROWS)
well_tie = upper.top + 0.4
supply = Channel(well_tie + 0.2, [(("vdd",), 0.6)])
r_foot = lower.top + 1.0
y_top = r_foot + RCM[0] / RCM[1] + 0.61
channels = (lower, gate, upper, supply)

# DEVICE ROW
risers = []
p_columns = []
pair_x = [x for x, entry in zip(column_x, columns) if entry[0] == "pair"]
pair_centre = (pair_x[0] + pair_x[-1]) / 2
for x, (kind, *nets) in zip(column_x, columns):
    if kind == "lane":
        risers.append((nets[0], x + LANE / 2))
        continue
    n_nets, p_nets = nets
    for polarity, device_nets in (("n", n_nets), ("p", p_nets)):
        if device_nets is None:
            continue
        w, l, ng = SIZES[(kind, polarity)]
        gate_up = polarity == "n"
        gate_edge = n_top if gate_up else p_foot
        stripes, centre, far_edge = top.mos(f"sg13_lv_{polarity}mos", w, l, ng, x, gate_edge, gate_up)
        gate_net, *stripe_nets = device_nets
        direction = 1 if gate_up else -1
        if device_nets == DUMMY:
            # Dummy gate joined on Metal1 to its outer stripe, which lies on vss.
            outer = stripes[0] if x < pair_centre else stripes[-1]
            top.shape(METAL1, outer - WIRE / 2, gate_edge - 0.3, outer + WIRE / 2, gate_edge + 0.46)
            top.shape(METAL1, min(outer, centre) - WIRE / 2, gate_edge + 0.20,
                      max(outer, centre) + WIRE / 2, gate_edge + 0.46)
        else:
            stub(centre, gate_edge + direction * 0.2, gate, gate_net, direction)
        for stripe, net in zip(stripes, stripe_nets):
            stub(stripe, far_edge + direction * 0.2, lower if gate_up else upper, net, -direction)
            if polarity == "p":
                risers.append((net, stripe))
        if polarity == "p":
            p_columns.append((x, x + footprint(kind), w))

# PMOS IMPLANT AND WELL
# The twin PMOS columns stand closer than the pSD space, so one implant covers each twin pair.
for (left, _, w), (_, right, _) in zip(p_columns[::2], p_columns[1::2]):
    top.shape(PSD, left - 0.18, p_foot - 0.3, right + 0.18, p_foot + w + 0.3)
well_left = p_columns[0][0] - 1.0
well_right = p_columns[-1][1] + 1.0
top.place("ntap1", {"w": f"{well_right - well_left - 0.8:.3f}u", "l": "1.0u"}, well_left + 0.4, well_tie)
supply.stops["vdd"] += [well_left + 0.6, well_right - 0.6]
for i in range(int((well_right - well_left - 1.4) / 0.7) + 1):
    top.square(VIA1, well_left + 0.8 + 0.7 * i, supply.tracks["vdd"][0], VIA)
top.shape(NWELL, well_left, p_foot - 0.6, well_right, well_tie + 1.6)

# SUBSTRATE TIE
# Vias along the track keep clear of the dummies' stubs and of the Metal5 tabs' stacks.
top.place("ptap1", {"w": f"{width - 0.06:.3f}u", "l": f"{tie_height}u"}, 0.03, 0)
taken = lower.stops["vss"] + VSS_TABS
for i in range(int((width - 1.0) / 0.7) + 1):
    x = 0.5 + 0.7 * i
    if all(abs(x - other) > 0.8 for other in taken):
        top.square(VIA1, x, lower.tracks["vss"][0], VIA)
lower.stops["vss"] += [0.2, width - 0.2]


# RESISTORS
# Segments joined in a meander by Metal1 at their heads and feet.
def resistor(first_slot, length, segments, x0, first_net, last_net):
    segment = round(length / segments, 3)
    heads = [x0 + SEGMENT_PITCH * (first_slot + j) for j in range(segments)]
    for x in heads:
        top.place("rppd", {"w": f"{R_WIDTH}u", "l": f"{segment}u", "b": 0}, x, r_foot)
    for j in range(segments - 1):
        y = r_foot + segment + 0.13 if j % 2 == 0 else r_foot - 0.43
        top.shape(METAL1, heads[j] + 0.02, y, heads[j + 1] + R_WIDTH - 0.02, y + 0.3)
    stub(heads[0] + R_WIDTH / 2, r_foot - 0.3, lower, first_net, -1)
    if segments % 2 == 0:
        stub(heads[-1] + R_WIDTH / 2, r_foot - 0.3, lower, last_net, -1)
    else:
        # The head comes back down the next slot.
        back = heads[-1] + SEGMENT_PITCH + R_WIDTH / 2
        top.shape(METAL1, heads[-1] + 0.02, r_foot + segment + 0.13, back + WIRE / 2, r_foot + segment + 0.43)
        stub(back, r_foot + segment + 0.43, lower, last_net, -1)


resistor(0, *RCM, x_cm, "lpp", "cmp")
resistor(RCM[1], *RCM, x_cm, "lpn", "cmn")
resistor(0, *R1, x_filter, "sw", "mid")
resistor(2, *R1, x_filter, "sw_ref", "mid_ref")
resistor(4, *R2, x_filter, "mid", "det")
resistor(4 + R2[1], *R2, x_filter, "mid_ref", "det_ref")

# CAPACITORS
# The large row's stacks sit far enough down to clear the small row's top plates on TopMetal1.
large_top = SMALL_ROW_TOP - max(size for _, _, size, row in CAPS if row == "small") - 3.4
drops = []
for net, x0, size, row in CAPS:
    mim_top = SMALL_ROW_TOP if row == "small" else large_top
    top.place("cmim", {"model": "cap_cmim", "w": f"{size}u", "l": f"{size}u"}, x0, mim_top - size)
    stack_x = x0 + size - STRAP_INSET
    stack_y = mim_top + STACK_RISE
    top.place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}, stack_x, stack_y)
    top.shape(TOPMETAL1, stack_x - 0.82, mim_top - 2.0, stack_x + 0.82, stack_y)
    drops.append((net, stack_x, stack_y))

# The bottom plates meet their neighbours. Tabs join the small row to the substrate tie, strips
# join the large row to the small one, and a bar under the large row carries the vss port.
small = [(x0, size) for _, x0, size, row in CAPS if row == "small"]
large = [(x0, size) for _, x0, size, row in CAPS if row == "large"]
for x in VSS_TABS:
    plate_bottom = min(SMALL_ROW_TOP - size for x0, size in small if x0 <= x <= x0 + size) - PLATE
    top.shape(METAL5, x - 0.35, large_top + PLATE - 0.1, x + 0.35, plate_bottom + 0.1)
    top.shape(METAL5, x - 0.35, SMALL_ROW_TOP, x + 0.35, tie_height / 2)
    top.place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, x, tie_height / 2)
bottom = large_top - max(size for _, size in large) - PLATE
top.shape(METAL5, large[0][0] - PLATE, bottom - 1.2, large[-1][0] + large[-1][1] + PLATE, bottom + 0.1)
top.place("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, VSS_PORT_X, bottom - 0.85)

# RISERS
# Metal3 joins a net's tracks in every channel that carries it, and goes on to the top edge for
# the ports there. A riser over a switch stripe joins the NMOS and PMOS sides of that stripe.
for net, x in risers:
    stops = []
    for channel in channels:
        if net in channel.tracks:
            centre = channel.tracks[net][0]
            stops.append(centre)
            top.square(VIA2, x, centre, VIA)
            channel.stops[net].append(x)
    y_high = y_top if net in TOP_PORTS else max(stops) + 0.2
    top.shape(METAL3, x - 0.2, min(stops) - 0.2, x + 0.2, y_high)
    if net in TOP_PORTS:
        top.label(METAL3, net, x, y_top - 0.2)

# DROPS
# Metal3 from each capacitor net's lower track down to its via stack.
for net, x, stack_y in drops:
    centre = lower.tracks[net][0]
    top.square(VIA2, x, centre, VIA)
    lower.stops[net].append(x)
    top.shape(METAL3, x - 0.2, stack_y, x + 0.2, centre + 0.2)

# TRACKS
for net in ("inp", "inn"):
    lower.stops[net].append(0.2)
for net in ("det", "det_ref"):
    lower.stops[net].append(width - 0.2)
for channel in channels:
    channel.draw()

# PORTS
for net in ("inp", "inn"):
    top.label(METAL2, net, 0.1, lower.tracks[net][0])
for net in ("det", "det_ref"):
    top.label(METAL2, net, width - 0.1, lower.tracks[net][0])
top.label(METAL3, "vss", VSS_PORT_X, bottom - 1.0)

# Origin at the lower left corner.
top.cell.transform(db.Trans(db.Vector(0, -dbu(bottom - 1.2))))

top.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rectifier.gds")

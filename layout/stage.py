import sys

from draw import METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2, Drawing

# DEVICE SIZES
# Width, length and fingers in um, the same as design/stageN.spice. Each main inverter is drawn
# as one single-finger unit per finger, so that the two sides can be interleaved. Rf is width,
# length and count of equal segments, and an even count puts both ends of the meander at its
# foot. The feedback switch sits at the port named by switch, and Rf runs from the other one. A
# stage with sizes for a switch at that end as well (fb_in) gets one there, beside the meander.
STAGES = {
    "stage1": {
        "head": (70.71, 0.13, 18),
        "main_n": (20.0, 0.3, 8),
        "main_p": (40.0, 0.3, 8),
        "self_n": (4.0, 0.3, 1),
        "self_p": (8.0, 0.3, 1),
        "cross_n": (1.35, 0.3, 1),
        "cross_p": (2.7, 0.3, 1),
        "fb_n": (0.5, 0.3, 1),
        "fb_p": (0.5, 0.3, 1),
        "pre_n": (7.5, 0.3, 1),
        "pre_p": (15.0, 0.3, 1),
        "dummy_n": (1.875, 0.3, 1),
        "rf": (0.5, 576.9, 20),
        "switch": "out",
    },
    "stage2": {
        "head": (15.0, 0.13, 4),
        "main_n": (4.0, 0.3, 2),
        "main_p": (8.0, 0.3, 2),
        "self_n": (1.8, 0.3, 1),
        "self_p": (3.6, 0.3, 1),
        "cross_n": (0.5, 0.3, 1),
        "cross_p": (1.0, 0.3, 1),
        "fb_n": (0.5, 0.3, 1),
        "fb_p": (0.5, 0.3, 1),
        "fb_in_n": (0.5, 0.3, 1),
        "fb_in_p": (0.5, 0.3, 1),
        "pre_n": (4.0, 0.3, 1),
        "pre_p": (8.0, 0.3, 1),
        "dummy_n": (1.0, 0.3, 1),
        "rf": (0.5, 769.2, 24),   # 32.05 um segments, no taller than the devices
        "switch": "out",
    },
    "stage3": {
        "head": (10.0, 0.13, 2),
        "main_n": (2.5, 0.3, 2),
        "main_p": (5.0, 0.3, 2),
        "self_n": (1.1, 0.3, 1),
        "self_p": (2.2, 0.3, 1),
        "cross_n": (0.3, 0.3, 1),
        "cross_p": (0.6, 0.3, 1),
        "fb_n": (0.5, 0.3, 1),
        "fb_p": (0.5, 0.3, 1),
        "fb_in_n": (0.5, 0.3, 1),
        "fb_in_p": (0.5, 0.3, 1),
        "pre_n": (3.0, 0.3, 1),
        "pre_p": (6.0, 0.3, 1),
        "dummy_n": (0.75, 0.3, 1),
        "rf": (0.5, 1154.0, 26),  # 44.385 and 44.38 um segments, keeps the cell as narrow as stage1
        "switch": "out",
    },
}
STAGE = sys.argv[1]
SIZES = STAGES[STAGE]
RF_WIDTH, RF_LENGTH, RF_SEGMENTS = SIZES["rf"]
rf_end = "in" if SIZES["switch"] == "out" else "out"
side_switch = f"fb_{rf_end}_n" in SIZES

# PITCHES
COLUMN_GAP = 0.42
TRACK_WIDTH = 0.4
TRACK_SPACE = 0.4
WIRE = 0.26         # Metal1 stubs and stripe extensions
VIA = 0.19
RISER_PITCH = 1.0
SEGMENT_PITCH = 1.4
TRACK_END = 0.3     # past the last via of a track

# CHANNELS
# Horizontal Metal2 tracks, listed upwards from the foot of each channel. Two nets named on one
# track take its two ends. Metal1 runs vertically from the devices to the tracks and Metal3 risers
# join the channels at both sides. A supply track lies between an input and its output or the
# other input, since the stage's gain multiplies the input-to-output coupling. Each input sees the
# same neighbours as its twin, and the control and feedback tracks lie next to supplies only, so
# a control edge couples into both inputs alike.
LOWER_TRACKS = [("vss", 0.6), ("rfp rfn", 0.4), ("vss", 0.4), ("outp", 0.4), ("vss", 0.4), ("outn", 0.4),
                ("vss", 0.4), ("inp inn", 0.4)]
GATE_TRACKS = ["en", "pre", "vss", "inp", "vdd", "inn", "vss", "outp", "outn", "vdd", "pre_b", "en_b"]
UPPER_TRACKS = [("inp inn", 0.4), ("vdd", 0.4), ("outp", 0.4), ("vdd", 0.4), ("outn", 0.4), ("vdd", 0.6),
                ("rfp rfn", 0.4), ("vddi", 0.6), ("en_b", 0.4)]
RISERS = {-1: ["inp", "vss", "outp", "vdd", "rfp", "vddi", "en_b"], 1: ["inn", "vss", "outn", "vdd", "rfn", "vddi", "en_b"]}
TWINS = {"inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp", "rfp": "rfn", "rfn": "rfp"}
SUPPLIES = ("vss", "vdd", "vddi")

top = Drawing(STAGE)


class Channel:
    def __init__(self, foot, tracks):
        self.rows = []
        self.spans = {}
        y = foot
        for nets, width in tracks:
            self.rows.append((nets.split(), y + width / 2, width / 2))
            y += width + TRACK_SPACE
        self.top = y - TRACK_SPACE

    def centre(self, net):
        return next(centre for nets, centre, _ in self.rows if net in nets)

    def reach(self, net, direction):
        # far edge of the first track of the net that a stub meets in that direction
        rows = [(centre, half) for nets, centre, half in self.rows if net in nets]
        centre, half = rows[0] if direction > 0 else rows[-1]
        return centre, centre + direction * half

    def need(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def extent(self, net, x_edge):
        # A signal track spans its own vias and its twin's mirror image, so the halves stay alike.
        if net not in TWINS:
            return x_edge, -x_edge
        own, twin = self.spans[net], self.spans[TWINS[net]]
        return min(own[0], -twin[1]) - TRACK_END, max(own[1], -twin[0]) + TRACK_END

    def draw(self, x_edge):
        for nets, centre, half in self.rows:
            ends = sorted(self.extent(net, x_edge) for net in nets)
            if any(left[1] + TRACK_SPACE > right[0] for left, right in zip(ends, ends[1:])):
                raise ValueError(f"{' and '.join(nets)} overlap on their shared track")
            for x1, x2 in ends:
                top.shape(METAL2, x1, centre - half, x2, centre + half)


def stub(x, y_from, channel, net, direction):
    centre, y_to = channel.reach(net, direction)
    top.shape(METAL1, x - WIRE / 2, y_from, x + WIRE / 2, y_to)
    top.square(VIA1, x, centre, VIA)
    channel.need(net, x)


# COLUMNS
# Each column holds an NMOS under a PMOS. The p-side devices stand left of the axis and their
# n-side twins mirror them on the right. Nets are (gate, left stripe, right stripe). The precharge
# switch turns its stripe on the feedback switch's node towards that switch, since an input stub
# beside an output stripe there would add to the Miller capacitance. The charge-injection dummy
# has no PMOS and stands outermost, beside the switch's input stripe, so its stripes reach the
# input track without crossing an output track.
def half(side):
    p, n = ("p", "n") if side < 0 else ("n", "p")
    own = {"out": "out" + p, "other": "out" + n, "in": "in" + p, "rf": "rf" + p}
    switch = SIZES["switch"]
    return [
        ("dummy", ("pre_b", own["in"], own["in"]), None),
        ("pre", ("pre", own[rf_end], own[switch]), ("pre_b", own[rf_end], own[switch])),
        ("fb", ("en", own[switch], own["rf"]), ("en_b", own[switch], own["rf"])),
        ("cross", (own["out"], "vss", own["other"]), (own["out"], "vddi", own["other"])),
        ("self", (own["out"], "vss", own["out"]), (own["out"], "vddi", own["out"])),
    ]


def mirrored(nets):
    if nets is None:
        return None
    gate, left, right = nets
    return gate, right, left


edge = (("vss", "vss", "vss"), ("vdd", "vdd", "vdd"))
units = SIZES["main_n"][2]
pattern = (("p", "n", "n", "p") * units)[:2 * units]
columns = [(kind, n, p) for kind, n, p in half(-1)]
columns.append(("edge",) + edge)
for index, side in enumerate(pattern):
    left = index < units
    n = ("in" + side, "vss", "out" + side)
    p = ("in" + side, "vddi", "out" + side)
    columns.append(("main", n if left else mirrored(n), p if left else mirrored(p)))
columns.append(("edge",) + edge)
columns += [(kind, mirrored(n), mirrored(p)) for kind, n, p in reversed(half(1))]


def size(kind, polarity):
    if kind == "edge":
        kind = "main"
    w, l, ng = SIZES[f"{kind}_{polarity}"]
    return (w / ng, l, 1) if kind == "main" else (w, l, ng)


def footprint(kind):
    drawn = [pol for pol in "np" if f"{kind}_{pol}" in SIZES or kind == "edge"]
    return max(size(kind, pol)[2] * (size(kind, pol)[1] + 0.38) + 0.3 for pol in drawn)


column_x = []
x = 0.0
for kind, _, _ in columns:
    column_x.append(x)
    x += footprint(kind) + COLUMN_GAP
column_x = [x - (column_x[-1] + footprint(columns[-1][0])) / 2 for x in column_x]
x_first = column_x[0]
x_last = column_x[-1] + footprint(columns[-1][0])
tall_n = max(size(kind, "n")[0] for kind, _, _ in columns)
tall_p = max(size(kind, "p")[0] for kind, _, p_nets in columns if p_nets)

# VERTICAL PLAN
tie_height = 1.0
lower = Channel(tie_height / 2 - 0.3, LOWER_TRACKS)
n_top = lower.top + 0.8 + tall_n
gate = Channel(n_top + 0.8, [(net, TRACK_WIDTH) for net in GATE_TRACKS])
p_foot = gate.top + 0.8
upper = Channel(p_foot + tall_p + 0.8, UPPER_TRACKS)
head_w, head_l, head_ng = SIZES["head"]
head_foot = upper.centre("en_b") + 0.33
head_top = round((head_foot + head_w / head_ng) * 200) / 200
head_drain = Channel(head_top + 0.6, [("vddi", 0.6)])
well_tie = head_drain.top + 0.4
supply = Channel(well_tie + 0.2, [("vdd", 0.6)])

# SIDE PLAN
x_side_tie = x_first - 0.4 - 1.0
x_risers = x_side_tie - 1.0
x_resistor = x_risers - RISER_PITCH * (len(RISERS[-1]) - 1) - 1.6
x_outer = x_resistor - SEGMENT_PITCH * (RF_SEGMENTS - 1) - 1.0
# A second switch has its inner stripes 0.28 um inside the input riser.
x_switch = x_risers + 0.28 + 0.15 - footprint(f"fb_{rf_end}") if side_switch else None


def riser_x(side, index):
    return side * (-x_risers + RISER_PITCH * index)


# DEVICE ROWS
for x, (kind, n_nets, p_nets) in zip(column_x, columns):
    for polarity, nets in (("n", n_nets), ("p", p_nets)):
        if nets is None:
            continue
        w, l, ng = size(kind, polarity)
        model = f"sg13_lv_{polarity}mos"
        gate_up = polarity == "n"
        gate_edge = n_top if gate_up else p_foot
        stripes, centre, far_edge = top.mos(model, w, l, ng, x, gate_edge, gate_up)
        gate_net, *stripe_nets = nets
        stripe_nets = [stripe_nets[i % 2] for i in range(ng + 1)]
        direction = 1 if gate_up else -1
        stub(centre, gate_edge + direction * 0.2, gate, gate_net, direction)
        channel = lower if gate_up else upper
        for stripe, net in zip(stripes, stripe_nets):
            stub(stripe, far_edge + direction * 0.2, channel, net, -direction)

# The PMOS columns stand closer than the pSD space, so one implant covers the whole row.
top.shape(PSD, x_first - 0.18, p_foot - 0.3, x_last + 0.18, p_foot + tall_p + 0.3)

# HEADER
# The gate bar lies on the en_b track. Source stripes rise to the well tie and drain stripes to
# their own vddi track, since they would otherwise meet the PMOS stripes on the upper vddi track.
head_x = -(head_ng * (head_l + 0.38) + 0.3) / 2
stripes, centre, far_edge = top.mos("sg13_lv_pmos", head_w, head_l, head_ng, head_x, head_foot, False)
for i, stripe in enumerate(stripes):
    stub(stripe, far_edge - 0.2, supply if i % 2 == 0 else head_drain, "vdd" if i % 2 == 0 else "vddi", 1)
for stripe in stripes[1:-1]:
    top.square(VIA1, stripe, upper.centre("en_b"), VIA)

# SUBSTRATE AND WELL TIES
top.place("ptap1", {"w": f"{2 * -x_outer + 1.0:.3f}u", "l": f"{tie_height}u"}, x_outer - 0.5, 0)
for side in (-1, 1):
    for i in range(int((x_risers - x_outer) / 0.7)):
        top.square(VIA1, side * (x_outer + 0.5 + 0.7 * i), lower.centre("vss"), VIA)
well_width = x_last - x_first + 2 * 1.4
top.place("ntap1", {"w": f"{well_width:.3f}u", "l": "1.0u"}, x_side_tie, well_tie)
for x in [x_side_tie + 0.5 + 0.7 * i for i in range(int((well_width - 1.0) / 0.7) + 1)]:
    if abs(x) > -head_x + 0.4:
        top.square(VIA1, x, supply.centre("vdd"), VIA)
for x in (x_side_tie, x_last + 0.4):
    top.place("ntap1", {"w": "1.0u", "l": f"{tall_p}u"}, x, p_foot)
    stub(x + 0.5, p_foot + tall_p - 0.2, upper, "vdd", 1)
top.shape(NWELL, x_side_tie - 0.6, p_foot - 0.6, x_last + 1.4 + 0.6, well_tie + 1.6)

# FEEDBACK RESISTORS
# Segments joined in a meander by Metal1 at their heads, so the chain starts and ends at the foot.
# The 5 nm steps left over from an even split go to the first pairs of segments, so the meander
# keeps the netlist's length and the two segments under one head link stay equal.
pairs = RF_SEGMENTS // 2
steps = round(RF_LENGTH * 100)
segments = [(steps // pairs + (k < steps % pairs)) / 200 for k in range(pairs) for _ in range(2)]
r_foot = lower.top + 1.0
feet = {}
for side in (-1, 1):
    heads = []
    for j in range(RF_SEGMENTS):
        x = side * (-x_resistor + SEGMENT_PITCH * j) - (RF_WIDTH if side < 0 else 0)
        top.place("rppd", {"w": f"{RF_WIDTH}u", "l": f"{segments[j]}u", "b": 0}, x, r_foot)
        heads.append(x)
    for j in range(RF_SEGMENTS - 1):
        y = r_foot + segments[j] + 0.13 if j % 2 == 0 else r_foot - 0.43
        top.shape(METAL1, min(heads[j], heads[j + 1]) + 0.02, y, max(heads[j], heads[j + 1]) + RF_WIDTH - 0.02, y + 0.3)
    polarity = "p" if side < 0 else "n"
    if side_switch:
        feet[side] = heads[0] + RF_WIDTH / 2
    else:
        stub(heads[0] + RF_WIDTH / 2, r_foot - 0.3, lower, rf_end + polarity, -1)
    stub(heads[-1] + RF_WIDTH / 2, r_foot - 0.3, lower, "rf" + polarity, -1)

# INPUT-END SWITCH
# The gate stands under the input and vss risers, where its inner stripes reach the input tracks.
# Metal1 under the vss riser joins its outer stripes to the foot of the meander, and crosses no
# output track but the gate channel's.
for side in feet:
    polarity = "p" if side < 0 else "n"
    ends = {}
    for kind, gate_edge, gate_up, gate_net, channel in (("n", n_top, True, "en", lower), ("p", p_foot, False, "en_b", upper)):
        w, l, ng = SIZES[f"fb_{rf_end}_{kind}"]
        x = x_switch if side < 0 else -x_switch - (ng * (l + 0.38) + 0.3)
        stripes, centre, far_edge = top.mos(f"sg13_lv_{kind}mos", w, l, ng, x, gate_edge, gate_up)
        direction = 1 if gate_up else -1
        stub(centre, gate_edge + direction * 0.2, gate, gate_net, direction)
        outer, inner = (stripes[0], stripes[-1]) if side < 0 else (stripes[-1], stripes[0])
        stub(inner, far_edge + direction * 0.2, channel, rf_end + polarity, -direction)
        ends[kind] = outer, far_edge
    (outer_n, bottom_n), (outer_p, top_p) = ends["n"], ends["p"]
    x_link = outer_n + side * 0.6
    link_low, link_high = r_foot - 0.43, top_p + 0.4
    top.shape(METAL1, feet[side], link_low, outer_n, link_low + 0.3)
    top.shape(METAL1, outer_n - WIRE / 2, link_low, outer_n + WIRE / 2, bottom_n + 0.2)
    top.shape(METAL1, x_link - WIRE / 2, link_low, x_link + WIRE / 2, link_high)
    top.shape(METAL1, x_link, link_high - WIRE, outer_p, link_high)
    top.shape(METAL1, outer_p - WIRE / 2, top_p - 0.2, outer_p + WIRE / 2, link_high)

# RISERS
# A supply riser also runs the length its two neighbours share, so that no two signal risers face
# each other across an empty gap.
channels = (lower, gate, upper, head_drain, supply)
x_track = riser_x(-1, len(RISERS[-1]) - 1) - 0.4
for side, nets in RISERS.items():
    reaches = []
    for index, net in enumerate(nets):
        x = riser_x(side, index)
        stops = []
        for channel in channels:
            for row_nets, centre, _ in channel.rows:
                if net in row_nets:
                    stops.append(centre)
                    top.square(VIA2, x, centre, VIA)
                    channel.need(net, x)
        reaches.append((min(stops), max(stops)))
    for index, net in enumerate(nets):
        low, high = reaches[index]
        if net in SUPPLIES and 0 < index < len(nets) - 1:
            (inner_low, inner_high), (outer_low, outer_high) = reaches[index - 1], reaches[index + 1]
            if max(inner_low, outer_low) < min(inner_high, outer_high):
                low, high = min(low, max(inner_low, outer_low)), max(high, min(inner_high, outer_high))
        x = riser_x(side, index)
        top.shape(METAL3, x - 0.2, low - 0.2, x + 0.2, high + 0.2)

# TRACKS
lower.draw(x_outer)
for channel in channels[1:]:
    channel.draw(x_track)

# PORTS
for side, nets in ((-1, ("vss", "vdd", "en_b", "inp", "outp")), (1, ("inn", "outn"))):
    for net in nets:
        top.label(METAL3, net, riser_x(side, RISERS[side].index(net)), gate.centre(net))
for net in ("en", "pre", "pre_b"):
    top.label(METAL2, net, x_track + 0.3, gate.centre(net))

top.write(sys.argv[2] if len(sys.argv) > 2 else f"build/layout/{STAGE}.gds")

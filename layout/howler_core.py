# howler_core layout: quad, IF amplifier and trim DAC mirrored about x = 0, in um
import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python"))
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = ["v1", "v2", "v3", "v4", "tv1", "tv2"]
LABEL_LAYERS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25),
                "tm1": (126, 25), "tm2": (134, 25)}

# via size, space, and the metal margin kept around an array (below, above)
VIA_RULES = {
    "v1": (0.19, 0.29, 0.06, 0.06),
    "v2": (0.19, 0.29, 0.06, 0.06),
    "v3": (0.19, 0.29, 0.06, 0.06),
    "v4": (0.19, 0.29, 0.06, 0.06),
    "tv1": (0.42, 0.42, 0.1, 0.42),
    "tv2": (0.9, 1.06, 0.5, 0.5),
}
GRID = 0.005

# DC current density, mA per um of width, from the kit's sg13g2_tech.lef (DCCURRENTDENSITY
# AVERAGE): Metal1 1, Metal2 to Metal5 2, TopMetal1 15, TopMetal2 16; 0.4 mA a Via1 to Via4.
VIA_CURRENT = 0.4
DENSITY = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "tm1": 15.0, "tm2": 16.0}


def wide(milliamps, metal="m2", least=0.5):
    return max(least, math.ceil(milliamps / DENSITY[metal] * 10 - 1e-9) / 10)


# branch currents, mA
QUAD = 8.0          # both tails, 4 mA on each emitter node
MIXER = 2 * QUAD    # vcc feed of the mixer loads, sized with a factor of two in hand
IF_LOAD = 1.45      # each IF load and pair side
FOLLOWER = 2.5      # each follower and its sink, also the tail

WIDTHS = {
    "emp": wide(QUAD / 2), "emn": wide(QUAD / 2), "outp": wide(QUAD / 2), "outn": wide(QUAD / 2),
    "mid": wide(QUAD), "colp": wide(IF_LOAD), "coln": wide(IF_LOAD),
    "tapp": wide(IF_LOAD), "tapn": wide(IF_LOAD), "tail": wide(FOLLOWER),
    "ifp": wide(FOLLOWER), "ifn": wide(FOLLOWER), "fsp": wide(FOLLOWER), "fsn": wide(FOLLOWER),
    "tsink": wide(FOLLOWER), "esp": wide(FOLLOWER), "esn": wide(FOLLOWER), "et": wide(FOLLOWER),
    "vcc": wide(IF_LOAD + FOLLOWER), "vss": wide(FOLLOWER),
}


def snap(value):
    return round(value / GRID) * GRID


def via_positions(low, high, size, pitch, margin):
    # Cuts sit on one grid for the whole core, so arrays that overlap on a track coincide.
    first = math.ceil((low + margin) / pitch - 1e-9)
    last = math.floor((high - margin - size) / pitch + 1e-9)
    if last >= first:
        return [snap(k * pitch) for k in range(first, last + 1)]
    count = max(1, int((high - low - 2 * margin + pitch - size) / pitch + 1e-9))
    start = snap((low + high) / 2 - (count * pitch - (pitch - size)) / 2)
    return [start + k * pitch for k in range(count)]


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.fixed = None
        self.cache = {}
        self.lanes = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.layer(name)).insert(db.DBox(x0, y0, x1, y1))

    def via(self, x0, y0, x1, y1, low="m1", high="m2"):
        # Via arrays with their landing metal on every level from low to high
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.box(METALS[level], x0, y0, x1, y1)
        for level in range(first, last):
            name = VIAS[level]
            size, space, margin_low, margin_high = VIA_RULES[name]
            margin = max(margin_low, margin_high)
            pitch = size + space
            for vx in via_positions(x0, x1, size, pitch, margin):
                for vy in via_positions(y0, y1, size, pitch, margin):
                    self.box(name, vx, vy, vx + size, vy + size)

    def label(self, metal, text, x, y):
        layer = self.layout.layer(*LABEL_LAYERS[metal])
        self.top.shapes(layer).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def pcell(self, kind, x, y, angle=0, mirror=False, **params):
        # One PCell variant a parameter set, placed as an instance
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(kind, "SG13_dev", dict(params))
            self.cache[key] = cell.cell_index()
        trans = db.DCplxTrans(1, angle, mirror, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(self.cache[key], trans))
        return self.layout.cell(self.cache[key])

    def npn(self, x, y, flip=False):
        # The kit's fixed npn13G2 cell, centred on its emitter; flip turns it upside down
        if self.fixed is None:
            source = db.Layout()
            source.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
            cell = self.layout.create_cell("npn13G2")
            cell.copy_tree(source.cell("npn13G2"))
            self.fixed = cell.cell_index()
        trans = db.DCplxTrans(1, 0, flip, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(self.fixed, trans))

    def lane(self, net, x, y0, y1, width=None):
        # Metal4 verticals, drawn once all their taps are known
        width = width or WIDTHS.get(net, 1.0)
        key = (net, snap(x))
        low, high, old = self.lanes.get(key, (min(y0, y1), max(y0, y1), width))
        self.lanes[key] = (min(low, y0, y1), max(high, y0, y1), max(old, width))

    def draw_lanes(self):
        drawn = []
        for (net, x), (y0, y1, width) in sorted(self.lanes.items()):
            box = (x - width / 2, y0, x + width / 2, y1)
            for other, obox in drawn:
                if other != net and box[0] < obox[2] + 0.3 and obox[0] < box[2] + 0.3 \
                        and box[1] < obox[3] + 0.3 and obox[1] < box[3] + 0.3:
                    raise SystemExit(f"Metal4 lanes {net} and {other} collide at x = {x}")
            drawn.append((net, box))
            self.box("m4", *box)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


HBT_PITCH = 7.2
STAGGER = HBT_PITCH / 4
HBT_TOP = 3.78
HBT_BOTTOM = 3.33
TRACK_GAP = 0.6


def height(nets, widths=None):
    return TRACK_GAP + sum((widths or {}).get(net, WIDTHS.get(net, 0.6)) + TRACK_GAP for net in nets)


class Channel:
    """Horizontal Metal2 tracks, one a net, filled from y_top downwards."""

    def __init__(self, canvas, y_top, nets, widths=None, gaps=None):
        self.c = canvas
        self.tracks = {}
        self.span = {}
        y = y_top - TRACK_GAP
        for net in nets:
            width = (widths or {}).get(net, WIDTHS.get(net, 0.6))
            self.tracks[net] = (y - width, y)
            y -= width + (gaps or {}).get(net, TRACK_GAP)
        self.y_top = y_top
        self.y_bottom = y

    def mid(self, net):
        y0, y1 = self.tracks[net]
        return (y0 + y1) / 2

    def reach(self, net, x0, x1):
        low, high = self.span.get(net, (x0, x1))
        self.span[net] = (min(low, x0, x1), max(high, x0, x1))

    def m1(self, net, x0, x1, y_from):
        # Metal1 stub from a device terminal to the track, with its Via1 array
        y0, y1 = self.tracks[net]
        self.c.box("m1", x0, y_from, x1, y0 if y_from < y0 else y1)
        self.c.via(x0, y0, x1, y1, "m1", "m2")
        self.reach(net, x0, x1)

    def m3(self, net, x0, x1, y_from):
        y0, y1 = self.tracks[net]
        self.c.box("m3", x0, y_from, x1, y0 if y_from < y0 else y1)
        self.c.via(x0, y0, x1, y1, "m2", "m3")
        self.reach(net, x0, x1)

    def lane(self, net, x, width=None, y_to=None, current=0.0, shift=0.0):
        # Via stack onto a Metal4 lane; y_to extends the lane to an edge. The stack is made long
        # enough along the track for its cuts to carry the current (mA), and shift moves it aside.
        width = width or WIDTHS.get(net, 1.0)
        y0, y1 = self.tracks[net]
        rows = max(1, int((y1 - y0 - 0.12 - 0.19) / 0.48 + 1e-9) + 1)
        cuts = math.ceil(current / VIA_CURRENT / rows - 1e-9) + 1 if current > 0 else 0
        length = max(width, cuts * 0.48 + 0.12)
        x0, x1 = x + shift - length / 2, x + shift + length / 2
        self.c.via(x0, y0, x1, y1, "m2", "m4")
        self.reach(net, x0, x1)
        self.c.lane(net, x, y0, y1 if y_to is None else y_to, width)

    def draw(self):
        for net, (x0, x1) in self.span.items():
            y0, y1 = self.tracks[net]
            self.c.box("m2", x0, y0, x1, y1)


def draw_channels(*channels):
    for channel in channels:
        channel.draw()


def row_x(count, pitch, centre=0.0):
    return [centre + (i - (count - 1) / 2) * pitch for i in range(count)]


DUMMY = ("vss", "vss", "vss")


def hbt_row(c, centre, units, y, above, below, flip=False, full=False):
    """units: (collector, base, emitter) nets, or None for an empty slot; y is the emitter centre.
    A plain row takes its collectors up and its bases and emitters down; flip reverses both."""
    up = -1 if flip else 1
    collector_channel, base_channel = (below, above) if flip else (above, below)
    for x, unit in zip(row_x(len(units), HBT_PITCH, centre), units):
        if unit is None:
            continue
        collector, base, emitter = unit
        c.npn(x, y, flip)
        if unit == DUMMY:
            # A dummy's collector strip is tied round the emitter to its base strip.
            c.box("m1", x + 0.6, y - 1.26, x + 1.7, y - 1.02)
            c.box("m1", x + 0.6, y + 1.01, x + 1.7, y + 1.25)
            c.box("m1", x + 1.3, y - 1.26, x + 1.7, y + 1.25)
        else:
            # 1 mA a quad unit needs the whole 1.8 um of the collector strip on Metal1. Elsewhere a
            # plain and a flipped row share a channel, and their stubs take opposite halves. In rows
            # of one orientation (the sinks) a unit's collector stub runs beside the base stub of the
            # unit above it, so the two halves keep 0.24 um apart: both are wider than 0.3 um, which
            # asks for 0.22 um over a run of more than 1 um (M1.e).
            if full:
                collector_channel.m1(collector, x - 0.9, x + 0.9, y + up * 1.01)
            else:
                collector_channel.m1(collector, x - 0.9 * up, x - 0.12 * up, y + up * 1.01)
        base_channel.m1(base, x + 0.12 * up, x + 0.9 * up, y - up * 1.02)
        if full:
            c.via(x - 0.85, y - 0.65, x + 0.85, y + 0.65, "m2", "m3")
            base_channel.m3(emitter, x - 0.85, x + 0.85, y)
        else:
            c.via(x + 0.15 * up, y - 0.5, x + 0.9 * up, y + 0.5, "m2", "m3")
            base_channel.m3(emitter, x + 0.15 * up, x + 0.9 * up, y)


def hbt_array(c, centre, first, rows, flips, order, widths=None, full=False, gaps=None):
    """Rows of units with a channel above, between and below them; each channel holds the nets
    that its neighbouring rows send to it, in the given order."""
    wanted = [set() for _ in range(len(rows) + 1)]
    for i, (units, flip) in enumerate(zip(rows, flips)):
        for unit in units:
            if unit is None:
                continue
            collector, base, emitter = unit
            wanted[i + 1 if flip else i].add(collector)
            wanted[i if flip else i + 1].update((base, emitter))
    channels = [first]
    ys = []
    for i, units in enumerate(rows):
        y = channels[-1].y_bottom - (HBT_BOTTOM if flips[i] else HBT_TOP)
        ys.append(y)
        y_next = y - (HBT_TOP if flips[i] else HBT_BOTTOM)
        channels.append(Channel(c, y_next, [n for n in order if n in wanted[i + 1]], widths, gaps))
    for units, flip, y, above, below in zip(rows, flips, ys, channels, channels[1:]):
        hbt_row(c, centre, units, y, above, below, flip, full)
    return channels


def res_row(c, centre, segments, width, length, y, above, below, gap=1.0):
    """segments: (top, bottom) nets; y is the bottom of the resistor bodies."""
    pitch = width + gap
    stub = min(4.0, (width - 0.6) / 2)
    for x, (top, bottom) in zip(row_x(len(segments), pitch, centre), segments):
        left = x - width / 2
        c.pcell("rppd", left, y, w=f"{width:g}u", l=f"{length:g}u", b="0", ps="0.18u")
        above.m1(top, left + width - 0.02 - stub, left + width - 0.02, y + length + 0.13)
        below.m1(bottom, left + 0.02, left + 0.02 + stub, y - 0.13)


def res_array(c, centre, first, rows, width, length, channel_nets, widths=None, gap=1.0, gaps=None):
    channels = [first]
    ys = []
    for i, segments in enumerate(rows):
        y = channels[-1].y_bottom - 0.43 - length
        ys.append(y)
        channels.append(Channel(c, y - 0.43, channel_nets[i], widths, gaps))
    for segments, y, above, below in zip(rows, ys, channels, channels[1:]):
        res_row(c, centre, segments, width, length, y, above, below, gap)
    return channels


def mos(c, kind, x, y, width, length, fingers, drain, gate, source, above, below, gate_up=True, strip=0.4):
    """MOS with a poly gate bar on one side and its strips (source first) led to the other."""
    finger = width / fingers
    pitch = length + 0.38
    c.pcell(kind, x, y, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
    gates = [x + 0.34 + i * pitch for i in range(fingers)]
    left, right = gates[0], gates[-1] + length
    bar0 = y + finger + 0.18 if gate_up else y - 0.6
    c.box("gatpoly", left, bar0, right, bar0 + 0.42)
    for g in gates:
        cx = g + length / 2
        c.box("cont", cx - 0.08, bar0 + 0.13, cx + 0.08, bar0 + 0.29)
    c.box("m1", left, bar0 + 0.08, right, bar0 + 0.34)
    centre = (left + right) / 2
    half = min(0.5, (right - left) / 2)
    gate_channel, strip_channel = (above, below) if gate_up else (below, above)
    gate_channel.m1(gate, centre - half, centre + half, bar0 + 0.34 if gate_up else bar0 + 0.08)
    edge = y if gate_up else y + finger
    for i in range(fingers + 1):
        sx = x + 0.15 + i * pitch
        strip_channel.m1(source if i % 2 == 0 else drain, sx - strip / 2, sx + strip / 2, edge)


def tie(c, pads, channel):
    """Substrate tie under a vss track, contacted at pads (x) between the stubs that cross it."""
    y0, y1 = channel.tracks["vss"]
    x0, x1 = min(pads) - 0.3, max(pads) + 0.75
    c.box("activ", x0, y0 - 0.1, x1, y1 + 0.1)
    c.box("psd", x0 - 0.03, y0 - 0.13, x1 + 0.03, y1 + 0.13)
    for x in pads:
        c.box("cont", x + 0.145, (y0 + y1) / 2 - 0.08, x + 0.305, (y0 + y1) / 2 + 0.08)
        c.via(x, y0, x + 0.45, y1, "m1", "m2")
    channel.reach("vss", x0, x1)


def mirror(units, swap):
    # the right half: the left half's units in reverse, each net exchanged for its twin
    def flip(net):
        return swap.get(net, net)
    return [None if u is None else tuple(flip(n) for n in u) for u in reversed(units)]


P_TO_N = {"outp": "outn", "outn": "outp", "lobp": "lobn", "lobn": "lobp", "emp": "emn", "emn": "emp",
          "colp": "coln", "coln": "colp", "ifp": "ifn", "ifn": "ifp", "tapp": "tapn", "tapn": "tapp",
          "fsp": "fsn", "fsn": "fsp", "esp": "esn", "esn": "esp"}


# Floorplan: the centre column holds the quad, mixer loads, IF pair, degeneration and the DAC;
# the side columns hold the LO filter, IF loads, followers, sinks and the reference.
SIDE = 94.0
THIN_OUT_X = 40.7
COLLECTOR_X = 3.6
VCC_X = 131.0
VSS_X = 135.5
EDGE = 138.0
QMID_X = 68.0
TOP_STRAP = 8.0


def gap_x(centre, k, offset=0.0):
    # a lane position between follower or sink columns k - 1 and k, clear of the emitter stubs
    return centre + (k - 4) * HBT_PITCH + offset


# Blocks

def quad(c, y_top):
    """Two interleaved pairs in common centroid; the mirror swaps pair A with pair B. The upper
    row is flipped so that both rows' collectors meet in the middle channel."""
    a1, a2 = ("outp", "lobp", "emp"), ("outn", "lobn", "emp")
    b1, b2 = ("outp", "lobn", "emn"), ("outn", "lobp", "emn")
    rows = [[a1, a2, a2, a1, b1, b2, b2, b1], [b1, b2, b2, b1, a1, a2, a2, a1]]
    thin = {"lobp": 0.6, "lobn": 0.6}
    upper = Channel(c, y_top, ["lobp", "lobn", "emp", "emn"], thin)
    channels = hbt_array(c, 0.0, upper, rows, [True, False], ["lobp", "lobn", "emp", "emn", "outp", "outn"],
                         thin, full=True, gaps={"outp": 2.0, "emp": 1.5})
    upper, middle, lower = channels
    for side, em, lob, out in ((-1, "emp", "lobp", "outp"), (1, "emn", "lobn", "outn")):
        upper.lane(lob, side * 31.0, y_to=0.0)
        lower.lane(lob, side * 31.0)
        upper.lane(em, side * 34.5, wide(QUAD, "m4"), y_to=0.0, current=QUAD / 2)
        lower.lane(em, side * 34.5, wide(QUAD, "m4"), current=QUAD / 2)
        # Each collector lane leaves from the middle of its track, so the track carries 4 mA
        # either way; the thin lane at the array's side only takes the LO filter.
        middle.lane(out, side * COLLECTOR_X, width=wide(QUAD, "m4"), current=QUAD)
        middle.lane(out, side * 39.5, width=0.6)
        c.label("m4", lob, side * 31.0, -0.5)
        c.label("m4", em, side * 34.5, -0.5)
    return channels


def lo_filter(c, middle):
    # MIMs beside the quad: top plate (TopMetal1) on the collector, bottom plate (Metal5) on vcc
    y = middle.mid("outp") - 5.0
    for side, net in ((-1, "outp"), (1, "outn")):
        x = side * 55.0 - 5.0
        c.pcell("cmim", x, y, w="10u", l="10u")
        # The top plate's via stack and the bottom plate's Metal5 feed are 3 um apart in y, so the
        # stack's Metal5 pad cannot touch the feed.
        lane = side * 39.5
        c.box("tm1", x + 5.0, y + 1.0, lane, y + 4.0)
        c.via(lane - 2.0, y + 1.0, lane + 2.0, y + 4.0, "m4", "tm1")
        c.lane(net, lane, y + 1.0, y + 4.0, 0.6)
        vx = side * 46.0
        c.box("m5", x + 10.6 if side < 0 else x - 0.6, y + 7.0, vx, y + 9.0)
        c.via(vx - 2.0, y + 7.0, vx + 2.0, y + 9.0, "m4", "m5")
        c.lane("vcc", vx, y + 7.0, -TOP_STRAP / 2, wide(QUAD, "m4"))


def mixer_loads(c, y_top):
    """RC on top, RLp and RLn interdigitated in two rows around the shared mid node."""
    p, n = ("mid", "outp"), ("mid", "outn")
    pr, nr = ("outp", "mid"), ("outn", "mid")
    first = Channel(c, y_top, ["vcc"], {"vcc": wide(MIXER / 2)})
    # RC at a 11.2 um pitch, so its stubs on mid either overlap RL's or clear them by 0.38 um
    rc = res_array(c, 0.0, first, [[("vcc", "mid")] * 8], 10.0, 21.3, [["mid"]], gap=1.2)
    rl = res_array(c, 0.0, rc[-1], [[p, n, n, p, n, p, p, n], [nr, pr, pr, nr, pr, nr, nr, pr]],
                   13.375, 16.2, [["outp", "outn"], ["mid"]], gaps={"outp": 2.0})
    for side, out in ((-1, "outp"), (1, "outn")):
        first.lane("vcc", side * 46.0, width=wide(MIXER / 2, "m4"), y_to=-TOP_STRAP / 2, current=MIXER / 2)
        rl[0].lane("mid", side * 60.0, width=wide(QUAD / 2, "m4"), current=QUAD / 2)
        rl[2].lane("mid", side * 60.0, width=wide(QUAD / 2, "m4"), current=QUAD / 2)
        rl[1].lane(out, side * COLLECTOR_X, width=wide(QUAD, "m4"), current=QUAD)
        rl[1].lane(out, side * THIN_OUT_X, width=0.6)
    # the load centre to the top edge, for the quad base bias in the LO buffer
    rl[0].lane("mid", QMID_X, width=0.6, y_to=0.0)
    return rc + rl[1:]


def if_band(c, y_mid_top):
    """IF pair on the axis and the followers in two halves beside it, all around one middle
    channel that holds the pair's collectors and the followers' bases and emitters."""
    middle = Channel(c, y_mid_top, ["colp", "ifp", "ifn", "coln"],
                     {"colp": WIDTHS["colp"], "coln": WIDTHS["coln"]},
                     {"colp": 1.2, "ifp": 2.0, "ifn": 1.2})
    # IF pair: the upper row is flipped so that both rows' collectors meet in the middle
    p, n = ("colp", "outp", "tapp"), ("coln", "outn", "tapn")
    pair_rows = [[DUMMY, p, n, n, p, n, p, p, n, DUMMY], [DUMMY, n, p, p, n, p, n, n, p, DUMMY]]
    order = ["outp", "tapp", "vss", "tapn", "outn"]
    thin = {"outp": 0.6, "outn": 0.6, "vss": 0.6}
    y_upper = middle.y_top + HBT_TOP
    pair_top = Channel(c, y_upper + HBT_BOTTOM + height(order, thin), order, thin)
    y_lower = middle.y_bottom - HBT_TOP
    pair_bottom = Channel(c, y_lower - HBT_BOTTOM, order, thin)
    # The rows are staggered by half a pitch, so the stubs that meet in the middle channel from
    # above and below never run side by side.
    hbt_row(c, -STAGGER, pair_rows[0], y_upper, pair_top, middle, flip=True)
    hbt_row(c, STAGGER, pair_rows[1], y_lower, middle, pair_bottom, flip=False)
    # followers: units of both sides interleaved in each half, the right half mirrored
    fp, fn = ("vcc", "colp", "ifp"), ("vcc", "coln", "ifn")
    left_rows = [[fp, fn, fp, fn, fp, fn, fp, fn], [fn, fp, fn, fp, fn, fp, fn, fp]]
    vcc_width = {"vcc": wide(FOLLOWER / 2)}
    y_upper_f = middle.y_top + HBT_BOTTOM
    y_lower_f = middle.y_bottom - HBT_BOTTOM
    tops, bottoms = [], []
    for side in (-1, 1):
        rows = left_rows if side < 0 else [mirror(r, P_TO_N) for r in left_rows]
        top = Channel(c, y_upper_f + HBT_TOP + height(["vcc"], vcc_width), ["vcc"], vcc_width)
        bottom = Channel(c, y_lower_f - HBT_TOP, ["vcc"], vcc_width)
        hbt_row(c, side * SIDE - STAGGER, rows[0], y_upper_f, top, middle, flip=False)
        hbt_row(c, side * SIDE + STAGGER, rows[1], y_lower_f, middle, bottom, flip=True)
        top.lane("vcc", side * VCC_X, width=wide(IF_LOAD + FOLLOWER, "m4"), current=FOLLOWER / 2)
        bottom.lane("vcc", side * VCC_X, width=wide(IF_LOAD + FOLLOWER, "m4"), current=FOLLOWER / 2)
        tops.append(top)
        bottoms.append(bottom)
    return middle, pair_top, pair_bottom, tops, bottoms


def if_loads(c, follower_top):
    """IF loads over each follower half, the two sides interleaved, the right half mirrored."""
    p, n = ("vcc", "colp"), ("vcc", "coln")
    channels = []
    for side, follower in zip((-1, 1), follower_top):
        nets = ["colp", "coln"]
        bottom_top = follower.y_top + height(nets) + 1.4
        y_top = bottom_top + 0.43 * 2 + 40.4 + height(["vcc"])
        first = Channel(c, y_top, ["vcc"])
        chans = res_array(c, side * SIDE, first, [[p, n, n, p]], 7.425, 40.4, [nets], gaps={"colp": 2.0})
        first.lane("vcc", side * VCC_X, width=wide(IF_LOAD + FOLLOWER, "m4"), current=IF_LOAD)
        channels += chans
    return channels


def degeneration(c, y_top, switch_nets):
    p, n = ("tapp", "tail"), ("tapn", "tail")
    pr, nr = ("tail", "tapp"), ("tail", "tapn")
    rows = [[p, n, n, p, n, p, p, n], [nr, pr, pr, nr, pr, nr, nr, pr]]
    # Its own top channel, because the pair's stubs come down into the pair's bottom channel
    # and these would come up across them.
    first = Channel(c, y_top, ["tapp", "tapn"], gaps={"tapp": 2.0})
    return res_array(c, 0.0, first, rows, 9.875, 15.2, [["tail"], switch_nets], gaps={"tapp": 2.0})


def dac_switches(c, above):
    """Steering switches right under the degeneration, so the tapp and tapn buses stay short."""
    left = [("fixed", "vcc", "tapp", 1.0)] + [(f"s{k}", f"db{k}", "tapp", w)
                                            for k, w in zip(range(6), (1, 1, 2, 4, 8, 16))]
    right = [(f"s{k}", f"d{k}", "tapn", w) for k, w in zip(range(5, -1, -1), (16, 8, 4, 2, 1, 1))]
    y = above.y_bottom - 0.6 - 16.0
    gates = ["vcc", "db0", "db1", "db2", "db3", "db4", "db5", "d5", "d4", "d3", "d2", "d1", "d0"]
    # Every gate drops straight down at its own x, so all gate pads share one level.
    below = Channel(c, y - 1.0, ["vss", "gates"], {"gates": 0.5, "vss": 0.6})
    for net in gates:
        below.tracks[net] = below.tracks["gates"]
    del below.tracks["gates"]
    xs = row_x(len(left + right), 4.0)
    for x, (source, gate, drain, width) in zip(xs, left + right):
        mos(c, "nmosHV", x - 0.56, y + 16.0 - width, width, 0.45, 1, drain, gate, source, above, below,
            gate_up=False)
    tie(c, [x + 1.8 for x in xs[:-1]], below)
    return below, xs


def dac_bits():
    # Point-symmetric pairs of the 8 x 8 units, nearest the centre first, dealt in ruler order
    pairs = []
    for r in range(8):
        for col in range(8):
            mate = (7 - r, 7 - col)
            if (r, col) < mate:
                pairs.append(((r, col), mate))
    pairs.sort(key=lambda pair: ((pair[0][0] - 3.5) ** 2 + (pair[0][1] - 3.5) ** 2, pair[0]))
    ruler = [5 - (k & -k).bit_length() + 1 for k in range(1, 32)]
    grid = {}
    grid[pairs[0][0]], grid[pairs[0][1]] = "s0", "fixed"
    for (first, second), bit in zip(pairs[1:], ruler):
        grid[first] = grid[second] = f"s{bit}"
    return grid


def dac(c, y_top):
    """Trim DAC: 64 units and the reference in one array with a dummy ring."""
    grid = dac_bits()
    unit_x = [(i - 3.5) * 6.0 - 2.5 for i in range(8)]
    dummy_x = [unit_x[0] - 2.4 - 5.0, unit_x[-1] + 5.0 + 2.4]
    rows = [("dummy", 10.0)] + [(r, 10.0) for r in range(4)] + [("ref", 24.0)] + \
        [(r, 10.0) for r in range(4, 8)] + [("dummy", 10.0)]
    bits = ["s5", "s4", "s3", "s2", "s1", "s0", "fixed"]
    channel = Channel(c, y_top, ["vss"], {"vss": 0.6})
    channels = [channel]
    placed = []
    for kind, length in rows:
        if kind == "dummy":
            nets = []
        elif kind == "ref":
            nets = ["ibdac"]
        else:
            nets = ["ibdac"] + [b for b in bits if b in {grid[(kind, col)] for col in range(8)}]
        upper = channels[-1]
        # This row's drains go to the channel above, which was made with only vss. Nets whose
        # spans (their units and their lane) do not overlap share a level.
        levels = []
        for net in nets:
            if net == "ibdac":
                low, high = unit_x[0] - 1.2, BIT_LANES["ibdac"] + 0.6
            else:
                xs = [unit_x[col] for col in range(8) if kind != "ref" and grid[(kind, col)] == net]
                low = min(xs + [BIT_LANES[net] - 0.6]) - 0.2
                high = max([x + 5.0 for x in xs] + [BIT_LANES[net] + 0.6]) + 0.2
            for level in levels:
                if all(high + 0.6 < a or low - 0.6 > b for a, b in level[1]):
                    level[1].append((low, high))
                    upper.tracks[net] = level[0]
                    break
            else:
                y0 = upper.y_bottom - 0.4
                upper.tracks[net] = (y0, upper.y_bottom)
                levels.append(((y0, upper.y_bottom), [(low, high)]))
                upper.y_bottom = y0 - 0.35
        y = upper.y_bottom - 0.3 - length - 0.68
        lower = Channel(c, y - 0.3, ["vss"], {"vss": 0.6})
        channels.append(lower)
        placed.append((kind, length, y, upper, lower))

    for kind, length, y, upper, lower in placed:
        top = y + length + 0.68
        xs = [dummy_x[0]] + unit_x + [dummy_x[1]]
        for col, x in enumerate(xs):
            c.pcell("nmosHV", x + 5.0, y, angle=90, w="5u", l=f"{length:g}u", ng="1")
            dummy = kind == "dummy" or col in (0, 9)
            if dummy:
                drain = "vss"
            elif kind == "ref":
                drain = "ibdac"
            else:
                drain = grid[(kind, col - 1)]
            lower.m1("vss", x + 0.3, x + 2.0, y + 0.23)
            upper.m1(drain, x + 3.0, x + 4.7, top - 0.23)
        # gates: units joined by one poly strip, contacted in both end gaps
        if kind == "dummy":
            c.box("gatpoly", xs[0] - 0.8, y + 0.34, xs[-1] + 5.8, y + length + 0.34)
            ends = [(xs[0], -1), (xs[-1], 1)]
        else:
            c.box("gatpoly", unit_x[0] - 1.2, y + 0.34, unit_x[-1] + 6.2, y + length + 0.34)
            for x, side in ((unit_x[0], -1), (unit_x[-1] + 5.0, 1)):
                cx = x - 0.9 if side < 0 else x + 0.74
                for k in range(3):
                    cy = y + 0.6 + k * 0.36
                    c.box("cont", cx, cy, cx + 0.16, cy + 0.16)
                c.box("m1", cx - 0.15, y + 0.5, cx + 0.31, top - 0.9)
                upper.m1("ibdac", cx - 0.15, cx + 0.31, top - 0.9)
            c.box("gatpoly", dummy_x[0] - 0.8, y + 0.34, dummy_x[0] + 5.18, y + length + 0.34)
            c.box("gatpoly", dummy_x[1] - 0.18, y + 0.34, dummy_x[1] + 5.8, y + length + 0.34)
            ends = [(dummy_x[0], -1), (dummy_x[1], 1)]
        # dummy gates tied to their own source strips
        for x, side in ends:
            cx = x - 0.55 if side < 0 else x + 5.39
            for k in range(3):
                cy = y + 0.6 + k * 0.36
                c.box("cont", cx, cy, cx + 0.16, cy + 0.16)
            c.box("m1", cx - 0.15, y + 0.07, cx + 0.31, y + 1.6)
            c.box("m1", min(cx, x), y + 0.07, max(cx + 0.16, x + 5.0), y + 0.23)

    pads = [x + 2.3 for x in [dummy_x[0]] + unit_x + [dummy_x[1]]]
    for ch in channels:
        tie(c, pads, ch)
    return channels


BIT_LANES = {"s5": -35.0, "s4": -37.0, "s3": -39.0, "fixed": -41.0,
             "s2": 35.0, "s1": 37.0, "s0": 39.0, "ibdac": 41.0}
DAC_VSS_X = 44.5
TAIL_X = 48.5
VCASC_X = 62.0


SINK_LANES = {"fsp": 1, "fsn": 2, "tsink": 3, "bias": 4, "esp": 5, "esn": 6, "et": 7}
REF_LANES = {"cref": 1, "eref": 2, "hrail": 3, "ibif": 4}
HRAIL_X = 127.5
IF_OUT_X = 65.0


def side_lanes(side):
    # lane x of each sink net in one half; the right half mirrors the left with P and N exchanged
    lanes = {}
    for net, k in SINK_LANES.items():
        own = net if side < 0 else P_TO_N.get(net, net)
        lanes[own] = side * abs(gap_x(-SIDE, k))
    for net, k in REF_LANES.items():
        lanes[net] = side * abs(gap_x(-SIDE, k) + 1.8)
    return lanes


def sinks(c, y_top):
    """Follower and tail sinks in two mirrored halves. Each half holds 12 units of each sink in
    point symmetry about its own centre; the last unit of each sink sits on the axis below the DAC."""
    sp, sn, t = ("fsp", "bias", "esp"), ("fsn", "bias", "esn"), ("tsink", "bias", "et")
    ref, helper, d = ("cref", "bias", "eref"), ("hrail", "ibif", "bias"), DUMMY
    diode = ("ibif", "ibif", "cref")
    left = [[helper, sp, sn, sp, sn, sp, sn, t],
            [ref, sn, sp, sn, sp, sn, sp, t],
            [t] * 8,
            [t, sp, sn, sp, sn, sp, sn, diode],
            [t, sn, sp, sn, sp, sn, sp, d]]
    order = ["fsp", "fsn", "tsink", "cref", "hrail", "bias", "ibif", "esp", "esn", "et", "eref", "vss"]
    thin = {net: 0.6 for net in order}
    halves = []
    for side in (-1, 1):
        if side < 0:
            rows = left
        else:
            rows = [[d if u in (ref, helper, diode) else u for u in mirror(r, P_TO_N)] for r in left]
        first = Channel(c, y_top, [n for n in order if any(u[0] == n for u in rows[0] if u)], thin)
        channels = hbt_array(c, side * SIDE, first, rows, [False] * 5, order, thin)
        lanes = side_lanes(side)
        for ch in channels:
            for net in ch.tracks:
                if net in lanes:
                    ch.lane(net, lanes[net], width=wide(FOLLOWER / 2, "m4"), current=0.4)
                elif net == "vss":
                    ch.lane("vss", side * VSS_X, width=1.0)
        halves.append(channels)
    return halves


def sink_resistors(c, y_top):
    # RSP, RT and RSN as four parallel segments each, two in each half
    halves = []
    for side in (-1, 1):
        row = [("esp", "vss"), ("et", "vss"), ("esn", "vss")]
        if side > 0:
            row = [tuple(P_TO_N.get(n, n) for n in seg) for seg in reversed(row)]
        first = Channel(c, y_top, [s[0] for s in row])
        nets = [["vss"] + [s[0] for s in row], ["vss"]]
        channels = res_array(c, side * SIDE, first, [row, row], 15.6, 4.5, nets)
        lanes = side_lanes(side)
        for ch in channels:
            for net in ch.tracks:
                if net == "vss":
                    ch.lane("vss", side * VSS_X, width=wide(FOLLOWER, "m4"), current=FOLLOWER)
                else:
                    ch.lane(net, lanes[net], width=wide(FOLLOWER / 2, "m4"), current=FOLLOWER / 2)
        halves.append(channels)
    return halves


def series(c, first, last, count, width, length, x, y, above, below, gap=1.0):
    # first end at the bottom of the leftmost segment
    pitch = width + gap
    for i in range(count):
        left = x + i * pitch
        c.pcell("rppd", left, y, w=f"{width:g}u", l=f"{length:g}u", b="0", ps="0.18u")
        if i < count - 1:
            link_y = y + length + 0.13 if i % 2 == 0 else y - 0.43
            c.box("m1", left + 0.02, link_y, left + pitch + width - 0.02, link_y + 0.3)
    below.m1(first, x + 0.02, x + width - 0.02, y - 0.13)
    last_left = x + (count - 1) * pitch
    if count % 2:
        above.m1(last, last_left + 0.02, last_left + width - 0.02, y + length + 0.13)
    else:
        below.m1(last, last_left + 0.02, last_left + width - 0.02, y - 0.13)
    return x + count * pitch


def reference(c, y_top):
    """Sink reference emitter resistor and the helper's pulldown, in the left half."""
    above = Channel(c, y_top, ["eref", "hrail"])
    y = above.y_bottom - 0.43 - 42.25
    below = Channel(c, y - 0.43 - 1.0, ["vss", "bias"])
    series(c, "vss", "eref", 1, 12.5, 24.0, -111.6, y + 17.0, above, below)
    series(c, "vss", "bias", 4, 2.0, 42.25, -81.5, y, above, below)
    lanes = side_lanes(-1)
    for ch in (above, below):
        for net in ch.tracks:
            if net in lanes:
                ch.lane(net, lanes[net], width=1.0)
            elif net == "vss":
                ch.lane(net, -VSS_X, width=1.0)
    above.lane("hrail", -HRAIL_X, width=0.5)
    draw_channels(above, below)
    return below.y_bottom


def disable_switches(c, y_top):
    """MHP and MHN mirrored in the side columns, MHT beside MHN; vcasc runs across under the DAC."""
    channels = []
    for side in (-1, 1):
        gate = Channel(c, y_top, ["vss", "vcasc"], {"vcasc": 0.5, "vss": 0.6})
        y = gate.y_bottom - 0.6 - 10.0
        nets = ["ifp", "fsp"] if side < 0 else ["ifn", "fsn", "tail", "tsink"]
        strips = Channel(c, y - 0.7, nets)
        # Twelve fingers, so a drain strip carries 0.42 mA, within 0.44 um of Metal1.
        devices = [(side * SIDE - 5.15, nets[0], nets[1])]
        if side > 0:
            devices.append((SIDE - 22.0, "tail", "tsink"))
        for x, drain, source in devices:
            mos(c, "nmosHV", x, y, 120.0, 0.45, 12, drain, "vcasc", source, gate, strips, strip=0.44)
        pads = [side * SIDE - 6.0 + 8.0 * k for k in range(-2, 3)]
        tie(c, pads + ([SIDE - 22.0 + 8.0 * k for k in range(-1, 2)] if side > 0 else []), gate)
        lanes = side_lanes(side)
        for net in nets:
            if net in lanes:
                strips.lane(net, lanes[net], width=wide(FOLLOWER / 2, "m4"), current=FOLLOWER)
        strips.lane(nets[0], side * IF_OUT_X, current=FOLLOWER)
        if side > 0:
            strips.lane("tail", TAIL_X, current=FOLLOWER, shift=1.0)
        gate.lane("vss", side * VSS_X, width=1.0)
        gate.lane("vcasc", side * VCASC_X, width=0.5)
        channels += [gate, strips]
    return channels


def centre_sinks(c, y_top):
    """The last unit of each sink on the axis under the DAC; its channels cross the core."""
    strips = Channel(c, y_top, ["fsp", "tsink", "fsn"])
    units = [("fsp", "bias", "esp"), ("tsink", "bias", "et"), ("fsn", "bias", "esn")]
    emitters = Channel(c, strips.y_bottom - HBT_TOP - HBT_BOTTOM, ["bias", "esp", "et", "esn", "vcasc", "vss"],
                       {"bias": 0.6, "vss": 0.6, "vcasc": 0.5})
    hbt_row(c, 0.0, units, strips.y_bottom - HBT_TOP, strips, emitters)
    tie(c, [-14.0, -4.0, 3.0, 13.0], emitters)
    for side in (-1, 1):
        lanes = side_lanes(side)
        for ch in (strips, emitters):
            for net in ch.tracks:
                if net in lanes:
                    ch.lane(net, lanes[net], width=wide(FOLLOWER / 2, "m4"))
        emitters.lane("vss", side * DAC_VSS_X)
        emitters.lane("vcasc", side * VCASC_X, width=0.5)
    return strips, emitters


def hop(c, channel, net, x_from, x_to, width=1.0):
    # Metal5 jumper from a track to a Metal4 lane across other blocks
    y = channel.mid(net)
    channel.reach(net, x_from - width / 2, x_from + width / 2)
    c.via(x_from - width / 2, y - width / 2, x_from + width / 2, y + width / 2, "m2", "m5")
    c.box("m5", x_from, y - width / 2, x_to, y + width / 2)
    c.via(x_to - width / 2, y - width / 2, x_to + width / 2, y + width / 2, "m4", "m5")
    c.lane(net, x_to, y - width / 2, y + width / 2, width)


def strap(c, net, x0, x1, y0, y1, lanes):
    # supply strap on the top metals, tied to the net's lanes
    c.box("tm2", x0, y0, x1, y1)
    c.box("tm1", x0, y0, x1, y1)
    for x, width in lanes:
        c.via(x - width / 2, y0, x + width / 2, y1, "m4", "tm2")
        c.lane(net, x, y0, y1, width)


def main():
    c = Canvas("howler_core")
    upper, middle, lower = quad(c, -TOP_STRAP - 1.0)
    lo_filter(c, middle)
    mixer = mixer_loads(c, lower.y_bottom - 1.0)

    order = ["outp", "tapp", "vss", "tapn", "outn"]
    y_mid = mixer[-1].y_bottom - 1.0 - height(order, {"outp": 0.6, "outn": 0.6, "vss": 0.6}) \
        - HBT_TOP - HBT_BOTTOM
    band, pair_top, pair_bottom, follower_top, follower_bottom = if_band(c, y_mid)
    loads = if_loads(c, follower_top)
    for side, own, other in ((-1, "colp", "coln"), (1, "coln", "colp")):
        for ch in (loads[1] if side < 0 else loads[3], band):
            ch.lane(own, side * -gap_x(-SIDE, 2), width=0.6, current=IF_LOAD / 2)
            ch.lane(other, side * -gap_x(-SIDE, 6), width=0.6, current=IF_LOAD / 2)
        pair_top.lane("outp" if side < 0 else "outn", side * THIN_OUT_X, width=0.6)
        pair_bottom.lane("outp" if side < 0 else "outn", side * THIN_OUT_X, width=0.6)
        band.lane("ifp" if side < 0 else "ifn", side * IF_OUT_X, current=FOLLOWER)
    for ch in (pair_top, pair_bottom):
        ch.lane("vss", -DAC_VSS_X, width=0.6)
        ch.lane("vss", DAC_VSS_X, width=0.6)

    degen = [pair_bottom] + degeneration(c, pair_bottom.y_bottom, ["tapp", "tapn"])
    switch_nets = ["tapp", "s5", "s4", "s3", "s2", "s1", "s0", "fixed", "tapn"]
    switch = Channel(c, degen[3].y_bottom, switch_nets,
                     {"s5": 0.5, "s4": 0.5, "s3": 0.5, "s2": 0.5, "s1": 0.5, "s0": 0.5, "fixed": 0.5},
                     {"tapp": 1.5, "fixed": 1.5})
    degen.append(switch)
    tapp_x = 46.5
    for ch in (pair_top, pair_bottom, degen[1], degen[3], switch):
        ch.lane("tapp", -tapp_x, current=IF_LOAD / 2)
        ch.lane("tapn", tapp_x, current=IF_LOAD / 2)
    degen[2].lane("tail", TAIL_X, current=FOLLOWER, shift=1.0)
    gates, xs = dac_switches(c, switch)
    array = dac(c, gates.y_bottom - 1.0)
    for ch in [switch] + array:
        for net in ch.tracks:
            if net in BIT_LANES:
                ch.lane(net, BIT_LANES[net])
            elif net == "vss":
                ch.lane("vss", -DAC_VSS_X)
                ch.lane("vss", DAC_VSS_X)
    gates.lane("vss", -DAC_VSS_X)
    gates.lane("vss", DAC_VSS_X)
    hop(c, gates, "vcc", xs[0] - 3.5, -VCC_X)

    side_top = min(ch.y_bottom for ch in follower_bottom) - 1.5
    halves = sinks(c, side_top)
    resistors = sink_resistors(c, min(h[-1].y_bottom for h in halves) - 1.0)
    ref_bottom = reference(c, min(h[-1].y_bottom for h in resistors) - 1.0)

    switches = disable_switches(c, ref_bottom - 1.0)
    strips, emitters = centre_sinks(c, array[-1].y_bottom - 1.0)
    bottom = min(emitters.y_bottom, ref_bottom, switches[-1].y_bottom) - 2.0 - TOP_STRAP

    # ports at the bottom edge
    for x, net in zip(xs[1:], ["db0", "db1", "db2", "db3", "db4", "db5", "d5", "d4", "d3", "d2", "d1", "d0"]):
        gates.lane(net, x, width=0.5, y_to=bottom)
        c.label("m4", net, x, bottom + 0.5)
    for net, x in (("ifp", -IF_OUT_X), ("ifn", IF_OUT_X), ("vcasc", -VCASC_X), ("hrail", -HRAIL_X),
                   ("ibif", side_lanes(-1)["ibif"]), ("ibdac", BIT_LANES["ibdac"])):
        y0, y1, width = c.lanes[(net, snap(x))]
        c.lane(net, x, bottom, y1, width)
        c.label("m4", net, x, bottom + 0.5)
    c.label("m4", "qmid", QMID_X, -0.5)

    # supplies: vcc over the top edge and down the sides, vss along the bottom edge
    for side in (-1, 1):
        c.lane("vcc", side * VCC_X, -TOP_STRAP / 2, ref_bottom, wide(IF_LOAD + FOLLOWER, "m4"))
    c.lane("vss", -VSS_X, loads[0].y_top, bottom, 2.0)
    c.lane("vss", VSS_X, loads[0].y_top, bottom, 2.0)
    for side in (-1, 1):
        c.lane("vss", side * DAC_VSS_X, gates.mid("vss"), bottom, wide(FOLLOWER, "m4"))
    vcc_lanes = [(-VCC_X, 2.0), (VCC_X, 2.0), (-46.0, 4.0), (46.0, 4.0)]
    strap(c, "vcc", -EDGE, -42.0, -TOP_STRAP, 0.0, vcc_lanes[0::2])
    strap(c, "vcc", 42.0, EDGE, -TOP_STRAP, 0.0, vcc_lanes[1::2])
    strap(c, "vss", -EDGE, EDGE, bottom, bottom + TOP_STRAP,
          [(-VSS_X, 2.0), (VSS_X, 2.0), (-DAC_VSS_X, 1.3), (DAC_VSS_X, 1.3)])
    c.label("tm2", "vcc", -90.0, -TOP_STRAP / 2)
    c.label("tm2", "vss", 0.0, bottom + TOP_STRAP / 2)

    all_channels = [upper, middle, lower] + mixer + [band, pair_top, pair_bottom] + follower_top \
        + follower_bottom + loads + degen[1:] + [gates] + array + switches + [strips, emitters] \
        + [ch for h in halves for ch in h] + [ch for h in resistors for ch in h]
    seen = set()
    for ch in all_channels:
        if id(ch) not in seen:
            seen.add(id(ch))
            ch.draw()
    c.draw_lanes()
    c.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/howler_core.gds")


if __name__ == "__main__":
    main()

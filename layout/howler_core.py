# howler_core layout: quad, IF amplifier and trim DAC on one vertical axis (x = 0), in um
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


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        self.fixed = None
        self.cache = {}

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
            nx = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-9))
            ny = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-9))
            sx = snap((x0 + x1) / 2 - (nx * pitch - space) / 2)
            sy = snap((y0 + y1) / 2 - (ny * pitch - space) / 2)
            for i in range(nx):
                for j in range(ny):
                    vx, vy = sx + i * pitch, sy + j * pitch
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

    def npn(self, x, y, mirror=False):
        # The kit's fixed npn13G2 cell, centred on its emitter; mirror flips it upside down
        if self.fixed is None:
            source = db.Layout()
            source.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
            cell = self.layout.create_cell("npn13G2")
            cell.copy_tree(source.cell("npn13G2"))
            self.fixed = cell.cell_index()
        trans = db.DCplxTrans(1, 0, mirror, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(self.fixed, trans))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)

HBT_PITCH = 7.2
TRACK_GAP = 0.6
LANE_PITCH = 5.0
LANE_X0 = 64.0

# left lanes; the right lane of each pair is the mirror image
LANES = {
    "outp": 0, "emp": 1, "lobp": 2, "colp": 3, "tapp": 4, "ifp": 5, "vcc": 6, "vss": 7, "en": 8,
    "outn": 0, "emn": 1, "lobn": 2, "coln": 3, "tapn": 4, "ifn": 5, "enb": 8,
}
RIGHT = {"outn", "emn", "lobn", "coln", "tapn", "ifn", "enb"}
WIDE = {"vcc": 4.0, "vss": 4.0, "emp": 3.0, "emn": 3.0, "outp": 2.0, "outn": 2.0,
        "tapp": 2.0, "tapn": 2.0, "ifp": 2.0, "ifn": 2.0}


LANE_SPANS = {}


def lane_x(net, side=-1):
    if net in RIGHT:
        side = 1
    return side * (LANE_X0 + LANE_PITCH * LANES[net])


class Channel:
    """Horizontal Metal2 tracks, one a net, filled from y_top downwards."""

    def __init__(self, canvas, y_top, nets, widths=None):
        self.c = canvas
        self.tracks = {}
        self.span = {}
        y = y_top - TRACK_GAP
        for net in nets:
            width = (widths or {}).get(net, WIDE.get(net, 1.0))
            self.tracks[net] = (y - width, y)
            y -= width + TRACK_GAP
        self.y_top = y_top
        self.y_bottom = y

    def mid(self, net):
        y0, y1 = self.tracks[net]
        return (y0 + y1) / 2

    def reach(self, net, x0, x1):
        low, high = self.span.get(net, (x0, x1))
        self.span[net] = (min(low, x0), max(high, x1))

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

    def lane(self, net, side=-1, x=None):
        # Via2 onto a Metal3 lane, which is drawn once all its taps are known
        x = lane_x(net, side) if x is None else x
        width = WIDE.get(net, 1.0)
        self.m3(net, x - width / 2, x + width / 2, self.mid(net))
        y0, y1 = self.tracks[net]
        low, high = LANE_SPANS.get((net, x), (y0, y1))
        LANE_SPANS[(net, x)] = (min(low, y0), max(high, y1))

    def draw(self):
        for net, (x0, x1) in self.span.items():
            y0, y1 = self.tracks[net]
            self.c.box("m2", x0, y0, x1, y1)


def vertical(canvas, net, y0, y1, side=-1, x=None, width=None):
    x = lane_x(net, side) if x is None else x
    width = width or WIDE.get(net, 1.0)
    canvas.box("m3", x - width / 2, y0, x + width / 2, y1)


def row_x(count, pitch):
    return [(i - (count - 1) / 2) * pitch for i in range(count)]


# Bipolar rows

def hbt_row(c, units, y, above, below):
    """units: (collector, base, emitter) nets, or None for an empty slot; y is the emitter centre."""
    for x, unit in zip(row_x(len(units), HBT_PITCH), units):
        if unit is None:
            continue
        collector, base, emitter = unit
        c.npn(x, y)
        above.m1(collector, x - 0.9, x - 0.1, y + 1.01)
        below.m1(base, x + 0.1, x + 0.9, y - 1.02)
        c.via(x - 0.4, y - 0.4, x + 0.4, y + 0.4, "m2", "m3")
        below.m3(emitter, x - 0.4, x + 0.4, y)


HBT_TOP = 3.78
HBT_BOTTOM = -3.33


# Poly resistor rows

def res_row(c, segments, width, length, y, above, below, gap=1.0):
    """segments: (top, bottom) nets; y is the bottom of the resistor bodies."""
    pitch = width + gap
    stub = min(4.0, (width - 0.6) / 2)
    for x, (top, bottom) in zip(row_x(len(segments), pitch), segments):
        left = x - width / 2
        c.pcell("rppd", left, y, w=f"{width:g}u", l=f"{length:g}u", b="0", ps="0.18u")
        above.m1(top, left + width - 0.02 - stub, left + width - 0.02, y + length + 0.13)
        below.m1(bottom, left + 0.02, left + 0.02 + stub, y - 0.13)



def mos(c, kind, x, y, width, length, fingers, drain, gate, source, above, below, gate_up=True):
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
        strip_channel.m1(source if i % 2 == 0 else drain, sx - 0.2, sx + 0.2, edge)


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


def draw_channels(*channels):
    for channel in channels:
        channel.draw()


def hbt_array(c, y_top, rows, channel_nets, lanes, local=()):
    """rows: lists of units; channel_nets: the tracks of the len(rows) + 1 channels."""
    channels = [Channel(c, y_top, channel_nets[0])]
    ys = []
    for i, units in enumerate(rows):
        y = channels[-1].y_bottom - HBT_TOP
        ys.append(y)
        channels.append(Channel(c, y + HBT_BOTTOM, channel_nets[i + 1]))
    for units, y, above, below in zip(rows, ys, channels, channels[1:]):
        hbt_row(c, units, y, above, below)
    for channel in channels:
        for net in channel.tracks:
            if net in lanes:
                channel.lane(net)
                if net in ("vcc", "vss"):
                    channel.lane(net, side=1)
            elif net in local:
                for x in local[net]:
                    channel.lane(net, x=x)
    draw_channels(*channels)
    return channels[-1].y_bottom


def res_array(c, y_top, rows, width, length, channel_nets, lanes, local={}):
    channels = [Channel(c, y_top, channel_nets[0])]
    ys = []
    for i, segments in enumerate(rows):
        y = channels[-1].y_bottom - 0.43 - length
        ys.append(y)
        channels.append(Channel(c, y - 0.43, channel_nets[i + 1]))
    for segments, y, above, below in zip(rows, ys, channels, channels[1:]):
        res_row(c, segments, width, length, y, above, below)
    for channel in channels:
        for net in channel.tracks:
            if net in lanes:
                channel.lane(net)
                if net in ("vcc", "vss"):
                    channel.lane(net, side=1)
            if net in local:
                for x in local[net]:
                    channel.lane(net, x=x)
    draw_channels(*channels)
    return channels[-1].y_bottom


# Blocks

def quad(c, y_top):
    """Two interleaved pairs in common centroid; the mirror swaps pair A with pair B."""
    a1, a2 = ("outp", "lobp", "emp"), ("outn", "lobn", "emp")
    b1, b2 = ("outp", "lobn", "emn"), ("outn", "lobp", "emn")
    rows = [[a1, a2, a2, a1, b1, b2, b2, b1], [b1, b2, b2, b1, a1, a2, a2, a1]]
    nets = [["outp", "outn"], ["lobp", "lobn", "emp", "emn", "outp", "outn"],
            ["lobp", "lobn", "emp", "emn"]]
    return hbt_array(c, y_top, rows, nets, {"outp", "outn", "emp", "emn", "lobp", "lobn"})


def lo_filter(c, y_top):
    # MIMs beside the quad: top plate (TopMetal1) on the collector, bottom plate (Metal5) on vcc
    for side, net in ((-1, "outp"), (1, "outn")):
        x = side * 45.0 - 5.0
        y = y_top - 16.0
        c.pcell("cmim", x, y, w="10u", l="10u")
        pad = x + 5.0 + side * 9.0
        c.box("tm1", x + 5.0, y + 3.0, pad + side * 1.2, y + 7.0)
        c.via(pad - 1.2, y + 3.0, pad + 1.2, y + 7.0, "m3", "tm1")
        xl = lane_x(net)
        c.box("m3", min(pad, xl), y + 3.0, max(pad, xl), y + 4.5)
        # bottom plate to the vcc lane
        xv = lane_x("vcc", side)
        c.box("m5", x - 0.6 if side < 0 else x + 10.6, y + 8.0, xv, y + 10.0)
        c.via(xv - 2.0, y + 8.0, xv + 2.0, y + 10.0, "m3", "m5")
        LANE_SPANS[("vcc", xv)] = (y + 8.0, y + 10.0)


def hold(c, y_top):
    """Quad emitter hold: RQH1 and RQH2 as two segments each, the two switches mirrored."""
    above = Channel(c, y_top, ["enb"])
    y = above.y_bottom - 0.6 - 1.0
    below = Channel(c, y - 26.0, ["vss", "enb", "qhold", "emp", "emn"])
    x = series(c, "enb", "qhold", 2, 0.5, 21.0, -30.0, y - 21.0, above, below) + 2.0
    series(c, "qhold", "vss", 2, 0.5, 25.0, x, y - 25.0, above, below)
    mos(c, "nmosHV", -12.0, y - 1.0, 1.0, 0.45, 1, "emp", "enb", "qhold", above, below)
    mos(c, "nmosHV", 10.87, y - 1.0, 1.0, 0.45, 1, "emn", "enb", "qhold", above, below)
    tie(c, [-8.0, 0.0, 6.0], below)
    above.lane("enb")
    for net in ("emp", "emn", "vss", "enb"):
        below.lane(net)
    below.lane("vss", side=1)
    draw_channels(above, below)
    return below.y_bottom


def mixer_loads(c, y_top):
    """RC on top, RLp and RLn interdigitated in two rows around the shared mid node."""
    y = res_array(c, y_top, [[("vcc", "mid")] * 8], 10.0, 21.3, [["vcc"], ["mid"]], {"vcc"},
                  {"mid": (-60.0, 60.0)})
    p, n = ("mid", "outp"), ("mid", "outn")
    pr, nr = ("outp", "mid"), ("outn", "mid")
    rows = [[p, n, n, p, n, p, p, n], [nr, pr, pr, nr, pr, nr, nr, pr]]
    return res_array(c, y, rows, 13.375, 16.2, [["mid"], ["outp", "outn"], ["mid"]],
                     {"outp", "outn"}, {"mid": (-60.0, 60.0)})


def if_pair(c, y_top):
    p, n, d = ("colp", "outp", "tapp"), ("coln", "outn", "tapn"), ("vss", "vss", "vss")
    rows = [[d, p, n, n, p, n, p, p, n, d], [d, n, p, p, n, p, n, n, p, d]]
    below = ["outp", "outn", "tapp", "tapn", "vss"]
    nets = [["colp", "coln", "vss"], below + ["colp", "coln"], below]
    return hbt_array(c, y_top, rows, nets, {"colp", "coln", "outp", "outn", "tapp", "tapn", "vss"})


def degeneration(c, y_top):
    p, n = ("tapp", "tail"), ("tapn", "tail")
    pr, nr = ("tail", "tapp"), ("tail", "tapn")
    rows = [[p, n, n, p, n, p, p, n], [nr, pr, pr, nr, pr, nr, nr, pr]]
    return res_array(c, y_top, rows, 9.875, 15.2, [["tapp", "tapn"], ["tail"], ["tapp", "tapn"]],
                     {"tapp", "tapn"}, {"tail": (-58.0, 58.0)})


def if_loads(c, y_top):
    p, n = ("vcc", "colp"), ("vcc", "coln")
    return res_array(c, y_top, [[p, n, n, p, n, p, p, n]], 7.425, 40.4, [["vcc"], ["colp", "coln"]],
                     {"vcc", "colp", "coln"})


def followers(c, y_top):
    p, n = ("vcc", "colp", "ifp"), ("vcc", "coln", "ifn")
    rows = [[p] * 8 + [n] * 8, [n] * 8 + [p] * 8]
    below = ["colp", "coln", "ifp", "ifn"]
    return hbt_array(c, y_top, rows, [["vcc"], below + ["vcc"], below],
                     {"vcc", "colp", "coln", "ifp", "ifn"})


def sinks(c, y_top):
    sp, sn, t = ("fsp", "bias", "esp"), ("fsn", "bias", "esn"), ("tsink", "bias", "et")
    ref, helper, d = ("cref", "bias", "eref"), ("chelp", "ibif", "bias"), ("vss", "vss", "vss")
    rows = [[sp] * 8 + [sn] * 8, [sp] * 8 + [sn] * 8, [sp] * 8 + [sn] * 8, [t] * 16,
            [d, sp, t, t, t, t, ref, t, t, helper, t, t, t, d, sn, d]]
    nets = [["fsp", "fsn"],
            ["bias", "esp", "esn", "fsp", "fsn"],
            ["bias", "esp", "esn", "fsp", "fsn"],
            ["bias", "esp", "esn", "tsink"],
            ["bias", "et", "vss", "fsp", "fsn", "tsink", "cref", "chelp"],
            ["bias", "ibif", "esp", "esn", "et", "eref", "vss"]]
    local = {"fsp": (-62.0,), "fsn": (62.0,), "esp": (-65.0,), "esn": (65.0,), "bias": (-68.0, 68.0),
             "tsink": (-71.0, 71.0), "et": (-74.0, 74.0), "cref": (-77.0,), "eref": (77.0,),
             "chelp": (-80.0,), "ibif": (80.0,)}
    return hbt_array(c, y_top, rows, nets, {"vss"}, local)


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
    """Trim DAC: 64 units and the reference in one array with a dummy ring, switches below."""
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
        if kind != "dummy" and "ibdac" not in nets:
            nets.insert(0, "ibdac")
        upper = channels[-1]
        # this row's drains go to the channel above, which was made with only vss: extend it
        for net in nets:
            if net not in upper.tracks:
                y0 = upper.y_bottom - 0.4
                upper.tracks[net] = (y0, upper.y_bottom)
                upper.y_bottom = y0 - TRACK_GAP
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
        ch.reach("vss", dummy_x[0] - 9.0, dummy_x[1] + 14.0)
    return channels, unit_x, dummy_x


def dac_switches(c, y_top):
    """Steering switches under the array; d and db enter from the bottom edge."""
    left = [("fixed", "vcc", "tapp", 1.0)] + [(f"s{k}", f"db{k}", "tapp", w)
                                            for k, w in zip(range(6), (1, 1, 2, 4, 8, 16))]
    right = [(f"s{k}", f"d{k}", "tapn", w) for k, w in zip(range(5, -1, -1), (16, 8, 4, 2, 1, 1))]
    above = Channel(c, y_top, ["tapp", "tapn", "s5", "s4", "s3", "s2", "s1", "s0", "fixed", "vss"],
                    {"tapp": 2.0, "tapn": 2.0})
    y = above.y_bottom - 0.6 - 16.0
    gates = ["vcc", "db0", "db1", "db2", "db3", "db4", "db5", "d5", "d4", "d3", "d2", "d1", "d0"]
    below = Channel(c, y - 1.0, ["vss"] + gates)
    devices = left + right
    xs = row_x(len(devices), 4.0)
    for x, (source, gate, drain, width) in zip(xs, devices):
        mos(c, "nmosHV", x - 0.56, y + 16.0 - width, width, 0.45, 1, drain, gate, source, above, below,
            gate_up=False)
    tie(c, [x + 1.8 for x in xs[:-1]], below)
    return above, below, y


def sink_resistors(c, y_top):
    # RSP and RSN mirrored, RT below them, each as four parallel segments
    rows = [[("esp", "vss")] * 4 + [("esn", "vss")] * 4, [("et", "vss")] * 4]
    local = {"esp": (-65.0,), "esn": (65.0,), "et": (-74.0, 74.0)}
    return res_array(c, y_top, rows, 15.6, 4.5, [["esp", "esn"], ["vss", "et"], ["vss"]], {"vss"}, local)


def disable_switches(c, y_top):
    above = Channel(c, y_top, ["en"])
    y = above.y_bottom - 0.6 - 10.0
    below = Channel(c, y - 0.6, ["vss", "fsp", "ifp", "tail", "tsink", "ifn", "fsn"],
                    {"fsp": 2.0, "ifp": 2.0, "tail": 2.0, "tsink": 2.0, "ifn": 2.0, "fsn": 2.0})
    for x, (drain, source) in zip((-20.0, -2.64, 14.72), (("ifp", "fsp"), ("tail", "tsink"), ("ifn", "fsn"))):
        mos(c, "nmosHV", x, y, 60.0, 0.45, 6, drain, "en", source, above, below)
    tie(c, [-24.0, -13.5, -8.5, -4.0, 3.2, 8.0, 13.0, 21.0], below)
    above.lane("en")
    for net, xs in (("vss", (lane_x("vss"), -lane_x("vss"))), ("fsp", (-62.0,)), ("fsn", (62.0,)),
                    ("ifp", (lane_x("ifp"),)), ("ifn", (lane_x("ifn"),)), ("tail", (-58.0, 58.0)),
                    ("tsink", (-71.0, 71.0))):
        for x in xs:
            below.lane(net, x=x)
    draw_channels(above, below)
    return below.y_bottom


def reference(c, y_top):
    """Sink reference resistors, the helper's supply switch and its divider."""
    above = Channel(c, y_top, ["eref", "chelp", "enb"])
    y = above.y_bottom - 0.43 - 41.0
    below = Channel(c, y - 0.43 - 1.0, ["ibif", "cref", "vss", "hsup", "bias", "vcc"])
    x = -50.0
    x = series(c, "ibif", "cref", 2, 5.2, 30.0, x, y + 11.0, above, below) + 2.0
    x = series(c, "vss", "eref", 1, 12.5, 24.0, x, y + 17.0, above, below) + 2.0
    x = series(c, "hsup", "chelp", 3, 3.2, 41.0, x, y, above, below) + 2.0
    x = series(c, "vss", "bias", 4, 2.0, 42.25, x, y, above, below) + 3.0
    # pMOS in its own well with an n tap on vcc
    mos(c, "pmosHV", x + 3.0, y + 10.0, 4.0, 0.45, 1, "hsup", "enb", "vcc", above, below)
    c.pcell("ntap1", x, y + 10.0, w="1u", l="1u")
    # The well is drawn wide enough for its generated buried layer to cover the tap's (NBL.a).
    c.box("nwell", x - 1.6, y + 8.4, x + 5.6, y + 15.6)
    below.m1("vcc", x + 0.08, x + 0.92, y + 10.03)
    for net, xs in (("eref", (77.0,)), ("chelp", (-80.0,)), ("enb", (lane_x("enb"),)),
                    ("ibif", (80.0,)), ("cref", (-77.0,)), ("vss", (lane_x("vss"), -lane_x("vss"))),
                    ("bias", (-68.0, 68.0)), ("vcc", (lane_x("vcc"), -lane_x("vcc")))):
        for lx in xs:
            (above if net in above.tracks else below).lane(net, x=lx)
    draw_channels(above, below)
    return below.y_bottom


BIT_LANES = {"s5": -34.0, "s4": -36.0, "s3": -38.0, "fixed": -40.0,
             "s2": 34.0, "s1": 36.0, "s0": 38.0, "ibdac": 40.0}
TOP_PORTS = ("emp", "emn", "lobp", "lobn")
BOTTOM_PORTS = ("ifp", "ifn", "en", "enb", "ibif", "ibdac")


def straps(c, x0, x1, y0, y1, net):
    # supply strap on the top metals, tied to the net's two lanes
    c.box("tm2", x0, y0, x1, y1)
    c.box("tm1", x0, y0, x1, y1)
    c.box("m4", x0, y0, x1, y1)
    for side in (-1, 1):
        x = lane_x(net, side)
        c.via(x - 2.0, y0, x + 2.0, y1, "m3", "tm2")
        low, high = LANE_SPANS.get((net, x), (y0, y1))
        LANE_SPANS[(net, x)] = (min(low, y0), max(high, y1))
    c.label("m4", net, (x0 + x1) / 2, (y0 + y1) / 2)


def main():
    c = Canvas("howler_core")
    edge = lane_x("enb") + 4.0
    y = quad(c, -12.0)
    lo_filter(c, -12.0)
    y = hold(c, y)
    y = mixer_loads(c, y)
    y = if_pair(c, y)
    y = degeneration(c, y)
    y = if_loads(c, y)
    y = followers(c, y)
    y = sinks(c, y)
    y = sink_resistors(c, y)
    y = disable_switches(c, y)
    y = reference(c, y)
    channels, unit_x, dummy_x = dac(c, y)
    above, below, y_switch = dac_switches(c, channels[-1].y_bottom)

    # array and switches to their lanes
    for channel in channels + [above]:
        for net in channel.tracks:
            if net in BIT_LANES:
                channel.lane(net, x=BIT_LANES[net])
            elif net == "vss":
                channel.lane("vss")
                channel.lane("vss", side=1)
    above.lane("tapp")
    above.lane("tapn")
    below.lane("vcc")
    below.lane("vss")
    below.lane("vss", side=1)
    draw_channels(*channels, above)

    bottom = below.y_bottom - 14.0
    # d and db straight down to the bottom edge
    xs = row_x(13, 4.0)
    for x, net in zip(xs[1:], ["db0", "db1", "db2", "db3", "db4", "db5", "d5", "d4", "d3", "d2", "d1", "d0"]):
        below.m3(net, x - 0.25, x + 0.25, bottom)
        c.label("m3", net, x, bottom + 0.5)
    below.draw()

    # lanes, bottom ports to the edge, top ports to the top
    for (net, x), (y0, y1) in list(LANE_SPANS.items()):
        if net in TOP_PORTS:
            y1 = 0.0
            c.label("m3", net, x, -0.5)
        if net in BOTTOM_PORTS and (net != "ibdac" or x == BIT_LANES["ibdac"]):
            y0 = bottom
            c.label("m3", net, x, bottom + 0.5)
        if net == "vcc":
            y1 = max(y1, -5.0)
        if net == "vss":
            y0 = min(y0, bottom + 5.0)
        vertical(c, net, y0, y1, x=x)

    straps(c, -edge, edge, -10.0, 0.0, "vcc")
    straps(c, -edge, edge, bottom, bottom + 10.0, "vss")
    c.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/howler_core.gds")


if __name__ == "__main__":
    main()

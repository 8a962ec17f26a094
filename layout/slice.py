import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

# device sizes (um), one row a schematic device or group
SIZES = {
    "tail": (0.8, 0.3),       # a finger; two, each in series with a stop finger
    "stop": (0.8, 0.15),
    "input": (2.0, 0.2),      # a finger; four a side, all in one row
    "latch_n": (2.0, 0.25),   # a finger; two a side, in one row with the tail
    "latch_p": (1.5, 0.15),
    "reset_d": (0.42, 0.15),
    "reset_s": (0.84, 0.5),
    "reset_tail": (0.42, 0.18),   # one a half
    "trim": (0.42, 0.28),     # a unit
    "trim_double": (0.42, 0.53),
    "trim_half": (0.42, 0.15),
    "cal": (0.42, 0.23),
    "cal_b": (0.42, 0.16),
    "precharge": (0.84, 0.15),
    "equalize": (0.42, 0.15),
    "read_mux": (1.0, 0.15),
    "write_mux": (1.26, 0.15),
    "read_header": (2.0, 0.25),   # a finger; two fingers
    "hold_header": (2.0, 0.15),
    "pull_down": (2.52, 0.15),
    "data_precharge": (0.84, 0.15),
    "data_equalize": (0.42, 0.15),
}

# logic gates: nfet width and length, pfet width and length (um)
GATES = {
    "latch_buffer": (0.42, 0.15, 0.42, 0.18),
    "sr_nor": (0.42, 0.15, 0.84, 0.18),
    "dout_inv": (1.0, 0.15, 2.0, 0.2),
    "header_nand": (0.84, 0.15, 0.84, 0.18),
    "sel_inv": (0.42, 0.15, 0.84, 0.18),
    "rdc_inv": (0.42, 0.15, 0.84, 0.18),
    "data_nand": (0.42, 0.15, 0.42, 0.18),
    "data_inv": (0.84, 0.15, 1.26, 0.18),
    "din_inv": (0.42, 0.15, 0.84, 0.18),
    "armed_nor": (0.42, 0.15, 0.42, 0.18),
    "steer": (0.42, 0.15, 0.42, 0.18),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "met1_pin": (68, 16), "met2_pin": (69, 16),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.axis = None

    def mx(self, x):
        return x if self.axis is None else 2 * self.axis - x

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = self.mx(x0), self.mx(x1)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        x0, y0 = snap(self.mx(x) - 0.1), snap(y - 0.1)
        axis, self.axis = self.axis, None
        self.box(layer + "_pin", x0, y0, x0 + 0.2, y0 + 0.2)
        self.axis = axis
        self.cell.shapes(self.index[layer + "_label"]).insert(db.DText(text, db.DTrans(db.DVector(snap(self.mx(x)), snap(y)))))

    def close_gaps(self):
        """merge implant and npc shapes across gaps narrower than their spacing rule"""
        original = {key: db.Region(self.cell.shapes(self.index[key])) for key in ("nsdm", "psdm", "npc")}
        for key, gap, opposite in (("npc", 0.27, None), ("nsdm", 0.38, "psdm"), ("psdm", 0.38, "nsdm")):
            half = int(round(gap / 2 / self.layout.dbu)) + 1
            region = original[key].sized(half).sized(-half)
            if opposite:
                region -= original[opposite]
            self.cell.shapes(self.index[key]).clear()
            self.cell.shapes(self.index[key]).insert(region.merged())

    def write(self, path):
        self.close_gaps()
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# contacts and vias

def licon_column(d, x, y0, y1):
    """licons centred on x between y0 and y1; returns the bottom and top of the stack"""
    count = max(1, int((y1 - y0 + 0.17 + 1e-6) / 0.34))
    span = count * 0.34 - 0.17
    start = snap(y0 + (y1 - y0 - span) / 2)
    for k in range(count):
        d.box("licon", x - 0.085, start + k * 0.34, x + 0.085, start + k * 0.34 + 0.17)
    return start, start + span


def mcon(d, x, y):
    d.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def stack(d, x, y):
    """contacts from li up to met2 at one spot"""
    d.box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    mcon(d, x, y)
    via1(d, x, y)


def via1(d, x, y, across=False):
    """across: the met1 pad is long in x, as on a channel track"""
    d.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    if across:
        d.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    else:
        d.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(d, x, y):
    d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    d.box("met3", x - 0.165, y - 0.185, x + 0.165, y + 0.185)


def spine(d, x, y0, y1):
    d.box("met2", x - 0.13, min(y0, y1) - 0.16, x + 0.13, max(y0, y1) + 0.16)


class Channel:
    """horizontal met1 tracks between two device rows; entries of nets share one track"""

    def __init__(self, d, y0, nets):
        self.d = d
        self.y = {}
        self.xs = {}
        self.contacts = {}
        for index, entry in enumerate(nets):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                self.y[net] = snap(y0 + 0.27 + 0.4 * index)
                self.xs[net] = []
                self.contacts[net] = []
        self.top = snap(y0 + 0.27 + 0.4 * (len(nets) - 1) + 0.27)

    def mark(self, net, x):
        self.xs[net].append(self.d.mx(x))

    def li(self, x, y_from, net):
        """li column from a device (y_from on its li) to the track"""
        track = self.y[net]
        low, high = sorted((y_from, track))
        self.d.box("li", x - 0.085, low - 0.085, x + 0.085, high + 0.085)
        self.mark(net, x)

        # a neighbour closer than an mcon pitch shares its mcon through an li bridge
        here = self.d.mx(x)
        near = [other for other in self.contacts[net] if abs(other - here) < 0.36]
        if near:
            axis, self.d.axis = self.d.axis, None
            self.d.box("li", min(here, near[0]) - 0.085, track - 0.085, max(here, near[0]) + 0.085, track + 0.085)
            self.d.axis = axis
        else:
            mcon(self.d, x, track)
            self.contacts[net].append(here)

    def drop(self, x, y_at, net):
        """met2 from a contact stack on a device li at y_at to the track"""
        track = self.y[net]
        stack(self.d, x, y_at)
        spine(self.d, x, y_at, track)
        via1(self.d, x, track, True)
        self.mark(net, x)

    def via(self, x, net):
        via1(self.d, x, self.y[net], True)
        self.mark(net, x)

    def draw(self):
        axis, self.d.axis = self.d.axis, None
        for net, xs in self.xs.items():
            if xs:
                left, right = max(0.0, min(xs) - 0.2), min(WIDTH, max(xs) + 0.2)
                self.d.box("met1", left, self.y[net] - 0.13, right, self.y[net] + 0.13)
        self.d.axis = axis


# transistors

class Mos:
    """a row of fingers on one diffusion; terminals are x centres of the li columns"""

    def __init__(self, d, kind, x, y, width, length, fingers=1, gate_side="top", gates=None, space=0.30, narrow=False,
                 end=None):
        self.x, self.y = x, y
        end = space if end is None else end

        # a tuple of lengths gives each finger its own
        lengths = tuple(length) if isinstance(length, tuple) else (length,) * fingers
        starts = [x + end + sum(lengths[:i]) + i * space for i in range(fingers)]
        self.length = 2 * end + sum(lengths) + (fingers - 1) * space
        self.sd = [snap(x + end - space / 2)] + [snap(starts[i] + lengths[i] + space / 2) for i in range(fingers)]
        self.gx = [snap(starts[i] + lengths[i] / 2) for i in range(fingers)]
        half = dict(zip(self.gx, [value / 2 for value in lengths]))
        d.box("diff", x, y, x + self.length, y + width)
        implant = "nsdm" if kind == "n" else "psdm"
        d.box(implant, x - 0.125, y - 0.125, x + self.length + 0.125, y + width + 0.125)

        # source and drain columns
        self.li_y = []
        for xc in self.sd:
            bottom, top = licon_column(d, xc, y + 0.065, y + width - 0.065)
            self.li_y.append((bottom - 0.08, top + 0.08))
            d.box("li", xc - 0.085, bottom - 0.08, xc + 0.085, top + 0.08)
        self.mid = snap(y + min(0.3, width / 2))

        # gates: groups of finger indices that share one contact bar
        if gates is None:
            gates = [(list(range(fingers)), gate_side)]
        self.gate_y = {}
        npc = {}
        for xg in self.gx:
            d.box("poly", xg - half[xg], y - 0.13, xg + half[xg], y + width + 0.13)
        for group, side in gates:
            xs = [self.gx[i] for i in group]
            # a poly contact keeps 0.235 from p diffusion but only 0.19 from n diffusion
            offset = 0.11 if kind == "n" else 0.16
            if side == "top":
                bar0 = y + width + offset
                stem0, stem1 = y + width, bar0
            else:
                bar0 = y - offset - 0.33
                stem0, stem1 = bar0 + 0.33, y
            left, right = min(xs), max(xs)
            d.box("poly", left - max(half[left], 0.135), bar0, right + max(half[right], 0.135), bar0 + 0.33)
            for xg in xs:
                d.box("poly", xg - half[xg], stem0, xg + half[xg], stem1)
            cy = bar0 + 0.08
            for xg in xs:
                d.box("licon", xg - 0.085, cy, xg + 0.085, cy + 0.17)
            low, high = npc.get(side, (min(xs), max(xs)))[:2]
            npc[side] = (min(low, min(xs)), max(high, max(xs)), cy)
            if narrow:
                for xg in xs:
                    d.box("li", xg - 0.085, cy - 0.08, xg + 0.085, cy + 0.25)
            else:
                d.box("li", min(xs) - 0.165, cy, max(xs) + 0.165, cy + 0.17)
            for i in group:
                self.gate_y[i] = cy + 0.085
        for low, high, cy in npc.values():
            d.box("npc", low - 0.185, cy - 0.1, high + 0.185, cy + 0.27)

    def tie(self, d, column, gate=0):
        """li from a gate pad to a source or drain column, for dummies"""
        gy, xc = self.gate_y[gate], self.sd[column]
        bottom, top = self.li_y[column]
        if gy > self.y:
            d.box("li", xc - 0.085, top - 0.1, xc + 0.085, gy + 0.085)
        else:
            d.box("li", xc - 0.085, gy - 0.085, xc + 0.085, bottom + 0.1)
        d.box("li", min(xc, self.gx[gate]) - 0.085, gy - 0.085, max(xc, self.gx[gate]) + 0.085, gy + 0.085)


def tap(d, kind, x0, y0, x1, y1):
    """substrate (p) or well (n) tap with a licon row along its long side and li over it"""
    d.box("tap", x0, y0, x1, y1)
    d.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if y1 - y0 >= x1 - x0:
        bottom, top = licon_column(d, (x0 + x1) / 2, y0 + 0.12, y1 - 0.12)
        d.box("li", (x0 + x1) / 2 - 0.085, bottom - 0.08, (x0 + x1) / 2 + 0.085, top + 0.08)
    else:
        count = max(1, int((x1 - x0 - 0.24 + 0.17 + 1e-6) / 0.34))
        span = count * 0.34 - 0.17
        start = snap(x0 + (x1 - x0 - span) / 2)
        yc = (y0 + y1) / 2
        for k in range(count):
            d.box("licon", start + k * 0.34, yc - 0.085, start + k * 0.34 + 0.17, yc + 0.085)
        d.box("li", start - 0.08, yc - 0.085, start + span + 0.08, yc + 0.085)


def dummy(d, x, y, width, length, gate_side):
    """an nfet finger with source, drain and gate tied together and to a substrate tap at its left"""
    device = Mos(d, "n", x, y, width, length, 1, gate_side)
    device.tie(d, 0)
    d.box("li", device.sd[0] - 0.085, device.mid - 0.085, device.sd[1] + 0.085, device.mid + 0.085)
    tap(d, "p", x - 0.6, y, x - 0.3, y + width)
    d.box("li", x - 0.535, device.mid - 0.085, device.sd[0], device.mid + 0.085)
    return device


def mos_length(length, fingers=1, space=0.30):
    return space + fingers * (length + space)


# sense amplifier

CENTRE = 8.8
OWN = {"in": "dl", "d": "di", "q": "setb", "buf": "s", "out": "qb"}
OTHER = {"in": "dlb", "d": "dib", "q": "resetb", "buf": "r", "out": "q"}

# trim islands of the di bank from the latch or input pair outward, as (row, fingers, sizes on the di and dib
# sides, net on the di side, net on the dib side, riser x); the risers keep clear of the supply spines, of the
# slice's sae spine at the right edge and of each other
TRIM_ISLANDS = [
    ("latch", 1, ("trim", "trim"), "di_trim0", "dib_trim0", 2.8),
    ("latch", 1, ("trim_half", "trim_half"), "trim3_b", "trim3", 1.85),
    ("latch", 1, ("cal", "cal_b"), "cal", "cal", 0.9),
    ("input", 2, ("trim_double", "trim_double"), "di_trim2", "dib_trim2", 4.2),
    ("input", 1, ("trim_double", "trim_double"), "di_trim1", "dib_trim1", 1.35),
]

# tracks of the steering gates, with the nets of the left and right halves where they share one
STEER_TRACKS = ["trim3", "trim3_b", "trim0", "trim1", "trim2", "cal", "trim0_b", ("di_trim0", "dib_trim0"),
                ("di_trim1", "dib_trim1"), ("di_trim2", "trim1_b"), "dib_trim2", "trim2_b"]

# met2 spines of the left half, as offsets from the centre
SPINE = {"in": -2.9, "q": -4.5, "vss": -5.5, "vdd": -6.5}


def both(d, draw):
    d.axis = None
    draw(OWN, OTHER, "left")
    d.axis = CENTRE
    draw(OTHER, OWN, "right")
    d.axis = None


def rail(d, kind, x0, x1, y, left, right):
    """met1 rail from x0 to x1 over a tap from left to right"""
    tap(d, kind, left, y - 0.15, right, y + 0.15)
    d.box("met1", x0, y - 0.25, x1, y + 0.25)
    for k in range(int((right - left - 0.8) / 0.5) + 1):
        mcon(d, left + 0.4 + k * 0.5, y)

    # a full-width tap takes its implant to the cell edges, so that abutted slices merge it
    if left - x0 < 0.5 and x1 - right < 0.5:
        d.box("psdm" if kind == "p" else "nsdm", x0, y - 0.275, x1, y + 0.275)


def li_to(d, x, y_from, y_to):
    d.box("li", x - 0.085, min(y_from, y_to) - 0.085, x + 0.085, max(y_from, y_to) + 0.085)


def clear_of(pads, low, high, near):
    """x of an li column between low and high that lies within a pad or keeps li spacing from each, nearest near"""
    steps = int(round((high - low) / GRID))
    for x in sorted((low + k * GRID for k in range(steps + 1)), key=lambda x: abs(x - near)):
        left, right = x - 0.085, x + 0.085
        if all((left >= pad_low - 1e-6 and right <= pad_high + 1e-6) or right + 0.17 <= pad_low + 1e-6
               or left >= pad_high + 0.17 - 1e-6 for pad_low, pad_high in pads):
            return snap(x)
    raise AssertionError("no clear column for a trim gate")


def senseamp(d, y0):
    c = CENTRE
    w_in, l_in = SIZES["input"]
    w_latch, l_latch = SIZES["latch_n"]
    w_tail, l_tail = SIZES["tail"]
    w_stop, l_stop = SIZES["stop"]
    tail_lengths = (l_stop, l_tail, l_tail, l_stop)
    ports = {}

    # output stage
    y_vss = y0 + 0.25
    rail(d, "p", 0.0, WIDTH, y_vss, 0.3, WIDTH - 0.3)
    output = [GATES[key] for key in ("latch_buffer", "sr_nor", "dout_inv")]
    yn_top = y_vss + 0.45 + max(size[0] for size in output)
    o_channel = Channel(d, yn_top + 0.54, [("setb", "resetb"), ("s", "r"), "q", "qb", "dout", "armed"])
    y_op = o_channel.top + 0.59
    y_vdd = y_op + max(size[2] for size in output) + 0.45
    rows = {"n_side": "top", "n_y": yn_top, "p_side": "bottom", "p_y": y_op, "vss": y_vss, "vdd": y_vdd}
    edge = {}

    size = GATES["armed_nor"]
    armed_half = logic_length(2, max(size[1], size[3])) / 2
    strip(d, o_channel, rows, c - armed_half, size, ["s", "r"], ["vdd", None, "armed"], ["armed", "vss", "armed"])
    o_channel.via(c, "armed")

    def output_half(own, other, side):
        size = GATES["sr_nor"]
        x = c - armed_half - 0.27 - logic_length(2, max(size[1], size[3]))
        strip(d, o_channel, rows, x, size, [own["buf"], other["out"]], ["vdd", None, own["out"]],
              [own["out"], "vss", own["out"]])
        size = GATES["latch_buffer"]
        x -= 0.4 + logic_length(1, max(size[1], size[3]))
        inverter(d, o_channel, rows, x, size, own["q"], own["buf"])
        o_channel.via(c + SPINE["q"], own["q"])
        edge["output"] = c - x

    both(d, output_half)
    size = GATES["dout_inv"]
    x = c + max(edge["output"] + 0.4, -SPINE["q"] + 0.3)
    x_end = inverter(d, o_channel, rows, x, size, "qb", "dout")
    edge["dout"] = x_end - c
    o_channel.mark("dout", x_end + 0.3)
    ports["dout"] = ("met1", x_end + 0.3, o_channel.y["dout"])
    o_channel.draw()

    # pfet latch and resets; the latch row, its channel and the input row sit just above them, so that the
    # resets of di and dib reach the sense channel directly
    y_p = y_vdd + 0.45
    pfets = [SIZES[key] for key in ("latch_p", "reset_s", "reset_d", "reset_tail")]
    # the latch outputs sit on either side of sae, so that its edges kick both alike
    pn_channel = Channel(d, y_p + max(w for w, l in pfets) + 0.59, ["resetb", "sae", "setb", "spare", "armed"])
    y_l = pn_channel.top + 0.54
    sense = Channel(d, y_l + w_latch + 0.1, ["vss", "dib", "tail", "di"])
    y_in = sense.top + 0.1
    it_channel = Channel(d, y_in + w_in + 0.54, ["dl", "dlb"])

    def pfet_half(own, other, side):
        w, l = SIZES["latch_p"]
        x = c - 0.4 - mos_length(l)
        latch = Mos(d, "p", x, y_p, w, l, 1, "top")
        li_to(d, latch.sd[0], latch.li_y[0][0], y_vdd)
        pn_channel.drop(latch.sd[1], latch.mid, own["q"])
        pn_channel.li(latch.gx[0], latch.gate_y[0], other["q"])
        w, l = SIZES["reset_s"]
        x -= 0.4 + mos_length(l)
        reset_q = Mos(d, "p", x, y_p, w, l, 1, "top")
        li_to(d, reset_q.sd[0], reset_q.li_y[0][0], y_vdd)
        pn_channel.drop(reset_q.sd[1], reset_q.mid, own["q"])
        pn_channel.li(reset_q.gx[0], reset_q.gate_y[0], "sae")
        # the integration node's reset keeps a micron from the latch drops, which carry the same net on both
        # sides of the common-centroid row, so that it couples to neither latch output
        w, l = SIZES["reset_d"]
        x -= 1.2 + mos_length(l)
        reset_d = Mos(d, "p", x, y_p, w, l, 1, "top")
        li_to(d, reset_d.sd[0], reset_d.li_y[0][0], y_vdd)
        sense.drop(reset_d.sd[1], reset_d.mid, own["d"])
        pn_channel.li(reset_d.gx[0], reset_d.gate_y[0], "sae")
        pn_channel.via(c + SPINE["q"], own["q"])

        # tail reset, its drop between the vss and q spines
        w, l = SIZES["reset_tail"]
        x -= 0.27 + mos_length(l)
        reset_tail = Mos(d, "p", x, y_p, w, l, 1, "top")
        li_to(d, reset_tail.sd[0], reset_tail.li_y[0][0], y_vdd)
        pn_channel.li(reset_tail.gx[0], reset_tail.gate_y[0], "sae")
        edge["pfet"] = c - x

        # the drop jogs on met3 over the latch row and lands inside the tail track's own span, because a longer
        # tail track would run beside di further on one side than beside dib on the other
        x_drop, x_land, y_jog = reset_tail.sd[1], c - 1.3, y_l + 1.2
        stack(d, x_drop, reset_tail.mid)
        spine(d, x_drop, reset_tail.mid, y_jog)
        via2(d, x_drop, y_jog)
        d.box("met3", x_drop - 0.165, y_jog - 0.185, x_land + 0.165, y_jog + 0.185)
        via2(d, x_land, y_jog)
        spine(d, x_land, y_jog, sense.y["tail"])
        sense.via(x_land, "tail")

    both(d, pfet_half)
    reach = max(edge.values()) + 0.4
    d.box("nwell", c - reach, y_op - 0.3, c + reach, y_p + max(w for w, l in pfets) + 0.3)
    rail(d, "n", 0.0, WIDTH, y_vdd, c - reach + 0.3, c + reach - 0.3)
    pn_channel.mark("sae", 0.2)
    pn_channel.mark("sae", WIDTH - 0.2)
    ports["sae"] = ("met1", 0.3, pn_channel.y["sae"])

    # latch nfets and tail in one row: the di latch outside, the dib latch inside, the tail on the centre line;
    # the latch outputs drop to the channel below, so that the sense channel carries only the integration nodes
    tail_length = 0.3 + sum(length + 0.3 for length in tail_lengths)
    x_b = c - tail_length / 2 - 0.27 - mos_length(l_latch)
    x_a = x_b - 0.27 - mos_length(l_latch)
    x_dummy = x_a - 0.27 - mos_length(l_latch)

    def latch_half():
        a = Mos(d, "n", x_a, y_l, w_latch, l_latch, 1, "bottom")
        sense.li(a.sd[0], a.li_y[0][1], "di")
        pn_channel.drop(a.sd[1], a.mid, "setb")
        pn_channel.li(a.gx[0], a.gate_y[0], "resetb")
        b = Mos(d, "n", x_b, y_l, w_latch, l_latch, 1, "bottom")
        pn_channel.drop(b.sd[0], b.mid, "resetb")
        sense.li(b.sd[1], b.li_y[1][1], "dib")
        pn_channel.li(b.gx[0], b.gate_y[0], "setb")
        dummy(d, x_dummy, y_l, w_latch, l_latch, "bottom")

    # the pairs keep one centroid, so both halves carry the same nets
    d.axis = None
    latch_half()
    d.axis = c
    latch_half()
    d.axis = None

    # tail, two tail fingers about the centre, each in series with a stop finger gated by armed
    assert w_stop == w_tail
    tail = Mos(d, "n", c - tail_length / 2, y_l, w_tail, tail_lengths, 4,
               gates=[([1, 2], "bottom"), ([0], "bottom"), ([3], "bottom")])
    for finger in (0, 3):
        pn_channel.li(tail.gx[finger], tail.gate_y[finger], "armed")
    pn_channel.via(c, "armed")
    spine(d, c, o_channel.y["armed"], pn_channel.y["armed"])
    pn_channel.li(c, tail.gate_y[1], "sae")
    for column in (0, 4):
        sense.li(tail.sd[column], tail.li_y[column][1], "vss")
    sense.li(tail.sd[2], tail.li_y[2][1], "tail")
    for sign in (1, -1):
        sense.via(c + sign * SPINE["vss"], "vss")

    # input pair in one row, the di fingers outside and the dib fingers inside, sharing the tail columns
    fingers = 8
    x_input = c - mos_length(l_in, fingers) / 2
    pair = Mos(d, "n", x_input, y_in, w_in, l_in, fingers,
               gates=[([2 * k, 2 * k + 1], "top") for k in range(4)])
    for column, net in enumerate(["tail", "di", "tail", "dib", "tail", "dib", "tail", "di", "tail"]):
        sense.li(pair.sd[column], pair.li_y[column][0], net)
    for group, net in enumerate(["dl", "dlb", "dlb", "dl"]):
        x_gate = (pair.gx[2 * group] + pair.gx[2 * group + 1]) / 2
        it_channel.li(x_gate, pair.gate_y[2 * group], net)
    x_pair_dummy = x_input - 0.27 - mos_length(l_in)
    for axis in (None, c):
        d.axis = axis
        dummy(d, x_pair_dummy, y_in, w_in, l_in, "top")
    d.axis = None
    for sign, net in ((1, "dl"), (-1, "dlb")):
        it_channel.via(c + sign * SPINE["in"], net)
        it_channel.mark(net, c - sign * SPINE["in"])

    # trim banks, mirrored: the di bank at left, the dib bank at right, their gates on the sense channel
    islands = []
    latch_free = x_dummy - 0.6 - 0.27
    input_free = x_pair_dummy - 0.6 - 0.27

    def trim_half(own, other, side):
        free = {"latch": latch_free, "input": input_free}
        pads = []
        for row, fingers, sizes, left_net, right_net, riser in sorted(TRIM_ISLANDS, key=lambda entry: entry[0] == "latch"):
            net = left_net if side == "left" else right_net
            width, length = SIZES[sizes[0] if side == "left" else sizes[1]]
            x = free[row] - mos_length(length, fingers)
            free[row] = x - 0.27
            assert x >= EDGE, f"the {left_net} island overruns the edge"
            if row == "latch":
                island = Mos(d, "n", x, y_l + w_latch - width, width, length, fingers, "top")
            else:
                island = Mos(d, "n", x, y_in, width, length, fingers, "bottom")
            for xc in island.sd:
                mcon(d, xc, island.mid)
            d.box("met1", min(island.sd[0] - 0.145, riser - 0.16), island.mid - 0.13,
                  max(island.sd[-1] + 0.145, riser + 0.16), island.mid + 0.13)
            via1(d, riser, island.mid)
            islands.append((d.mx(riser), island.mid, net))
            x_gate = island.gx[-1] - 0.1 if fingers < 4 else island.gx[fingers // 2]
            if row == "input":
                pads.append((island.gx[0] - 0.165, island.gx[-1] + 0.165))
            else:
                x_gate = clear_of(pads, island.gx[0] - 0.08, island.gx[0] + 0.08, island.gx[0])
            sense.li(x_gate, island.gate_y[0], own["d"])

    both(d, trim_half)

    # steering gates: di_trim = nand(trim3, trim), dib_trim = nand(trim3_b, trim_b)
    y_steer = it_channel.top + 0.3
    rail(d, "p", 0.0, WIDTH, y_steer, 0.3, WIDTH - 0.3)
    size = GATES["steer"]
    steer_channel, steer_rows, y_far = logic_block(d, y_steer, False, size[0], size[2], STEER_TRACKS)
    x = c - 0.3 - FINGER_LENGTH[nand_pair]
    nand_pair(d, steer_channel, steer_rows, x, size, ("trim3", "trim0", "di_trim0"), ("trim3", "trim1", "di_trim1"))
    x -= 0.27 + FINGER_LENGTH[nand]
    nand(d, steer_channel, steer_rows, x, size, "trim3", "trim2", "di_trim2")
    x -= 0.27 + FINGER_LENGTH[nand]
    nand(d, steer_channel, steer_rows, x, size, "trim3_b", "trim2_b", "dib_trim2")
    x = c + 0.3
    for first, second in (("trim3", "trim0"), ("trim1", "trim2")):
        strip(d, steer_channel, steer_rows, x, size, [first, second], [first + "_b", "vdd", second + "_b"],
              [first + "_b", "vss", second + "_b"])
        x += FINGER_LENGTH[nand] + 0.27
    nand_pair(d, steer_channel, steer_rows, x, size, ("trim3_b", "trim0_b", "dib_trim0"),
              ("trim3_b", "trim1_b", "dib_trim1"))

    # island risers to their tracks; the dummy on dib goes to the far rail
    for x_riser, y_riser, net in islands:
        axis, d.axis = d.axis, None
        if net == "vdd":
            spine(d, x_riser, y_riser, y_far)
            via1(d, x_riser, y_far, True)
        else:
            spine(d, x_riser, y_riser, steer_channel.y[net])
            via1(d, x_riser, steer_channel.y[net], True)
            steer_channel.mark(net, x_riser)
        d.axis = axis
    for net, x in (("cal", c - 0.8), ("trim0", c - 7.4), ("trim1", c - 7.4), ("trim2", c - 7.4), ("trim3", c - 7.4)):
        steer_channel.mark(net, x)
        ports[net] = ("met1", x, steer_channel.y[net])
    for channel in (pn_channel, sense, it_channel, steer_channel):
        channel.draw()
    top = y_far + 0.5
    d.box("nwell", 0.0, y_far, WIDTH, top + 0.1)

    # spines; the supplies have one on each side, so that both latch nodes see the same neighbours
    for sign, net, q in ((1, "dl", "setb"), (-1, "dlb", "resetb")):
        spine(d, c + sign * SPINE["in"], it_channel.y[net], top)
        spine(d, c + sign * SPINE["q"], o_channel.y[q], max(pn_channel.y["setb"], pn_channel.y["resetb"]))
        spine(d, c + sign * SPINE["vss"], y_vss, top)
        spine(d, c + sign * SPINE["vdd"], y_vdd, top)
        via1(d, c + sign * SPINE["vss"], y_vss, True)
        via1(d, c + sign * SPINE["vdd"], y_vdd, True)
        via1(d, c + sign * SPINE["vss"], y_steer, True)
        via1(d, c + sign * SPINE["vdd"], y_far, True)
    ports["dl"] = ("met2", c + SPINE["in"], top - 0.1)
    ports["dlb"] = ("met2", c - SPINE["in"], top - 0.1)
    ports["vss"] = ("met1", 1.0, y_vss)
    ports["vdd"] = ("met1", 1.0, y_vdd)
    return ports, top


# column periphery and write driver

WIDTH = 17.6
PITCH = 4.4
COLUMNS = 4
# a source or drain li that leaves beside a narrow gate pad needs 0.53 um between gates
LOGIC_SPACE = 0.53
LOGIC_END = LOGIC_SPACE / 2 + 0.15
# column-local x of the met2 verticals
# the nets beside bl and blb stop below the mux rows, so that the bitlines run up clear of switching lines
VERTICAL = {"bl": 0.6, "blb": 3.8, "vc": 2.2, "rdc": 0.6, "rdc_b": 1.05, "read_g": 1.5,
            "sel_b": 2.4, "hold_g": 2.85, "sel": 3.3}
STRAP = {"vdd": 8.8}
DATA_X = {"dl": 4.4, "dlb": 13.2}
# diffusion keeps this far from a column edge, so that implants clear those of the next column or slice
EDGE = 0.32


def per_column(name):
    return tuple(f"{name}{c}" for c in range(COLUMNS))


def logic_block(d, y_rail, flipped, wn_max, wp_max, nets):
    """rows and channel of a block of gates; its far rail is returned, its near rail is drawn by the caller"""
    if not flipped:
        n_y = y_rail + 0.45 + wn_max
        channel = Channel(d, n_y + 0.54, nets)
        p_y = channel.top + 0.59
        far = p_y + wp_max + 0.45
        rows = {"n_side": "top", "n_y": n_y, "p_side": "bottom", "p_y": p_y, "vss": y_rail, "vdd": far}
        d.box("nwell", 0.0, p_y - 0.3, WIDTH, far + 0.45)
    else:
        p_y = y_rail + 0.45
        channel = Channel(d, p_y + wp_max + 0.59, nets)
        n_y = channel.top + 0.54
        far = n_y + wn_max + 0.45
        rows = {"n_side": "bottom", "n_y": n_y, "p_side": "top", "p_y": p_y, "vss": far, "vdd": y_rail}
        d.box("nwell", 0.0, y_rail - 0.45, WIDTH, p_y + wp_max + 0.3)
    rail(d, "p" if flipped else "n", 0.0, WIDTH, far, 0.3, WIDTH - 0.3)
    return channel, rows, far


def pair(d, rows, kind, x, width, length, fingers, lmax, gates):
    """one half of a gate, aligned to the row, with gate centres on the pitch of the longest channel"""
    side = rows[kind + "_side"]
    y = rows[kind + "_y"] - width if kind == "n" and side == "top" else rows[kind + "_y"]
    return Mos(d, kind, x, y, width, length, fingers, gates=[([i], side) for i in range(gates)],
               space=LOGIC_SPACE + lmax - length, narrow=True, end=LOGIC_END + (lmax - length) / 2)


def logic_length(fingers, length):
    return 2 * LOGIC_END + fingers * length + (fingers - 1) * LOGIC_SPACE


def strip(d, channel, rows, x, size, inputs, p_nets, n_nets):
    """pfet and nfet fingers facing the channel; vdd and vss go to the rails, None stays open"""
    wn, ln, wp, lp = size
    fingers = len(inputs)
    lmax = max(ln, lp)
    n = pair(d, rows, "n", x, wn, ln, fingers, lmax, fingers)
    p = pair(d, rows, "p", x, wp, lp, fingers, lmax, fingers)
    for device, kind, nets in ((n, "n", n_nets), (p, "p", p_nets)):
        toward = 1 if rows[kind + "_side"] == "top" else 0
        for column, net in enumerate(nets):
            if net in ("vdd", "vss"):
                li_to(d, device.sd[column], device.li_y[column][1 - toward], rows[net])
            elif net:
                channel.li(device.sd[column], device.li_y[column][toward], net)
    for finger, net in enumerate(inputs):
        li_to(d, n.gx[finger], n.gate_y[finger], p.gate_y[finger])
        mcon(d, n.gx[finger], channel.y[net])
        channel.mark(net, n.gx[finger])
    return x + logic_length(fingers, lmax)


def inverter(d, channel, rows, x, size, a, y):
    return strip(d, channel, rows, x, size, [a], ["vdd", y], ["vss", y])


def nand(d, channel, rows, x, size, a, b, y):
    return strip(d, channel, rows, x, size, [a, b], ["vdd", y, "vdd"], [y, None, "vss"])


def nand_pair(d, channel, rows, x, size, first, second):
    """two nand2 gates on shared diffusions, the second mirrored; each is (a, b, y)"""
    (a1, b1, y1), (a2, b2, y2) = first, second
    return strip(d, channel, rows, x, size, [a1, b1, b2, a2], ["vdd", y1, "vdd", y2, "vdd"], [y1, None, "vss", None, y2])


FINGERS = {inverter: 1, nand: 2, nand_pair: 4}
FINGER_LENGTH = {gate: logic_length(count, 0.18) for gate, count in FINGERS.items()}


def periphery(d, y0):
    """write driver, column logic, muxes, precharge and headers, from y0 upward"""
    ports = {}
    columns = range(COLUMNS)
    y_vdd_w = y0
    rail(d, "n", 0.0, WIDTH, y_vdd_w, 0.3, WIDTH - 0.3)

    # write driver
    w_nets = ["pre_b", ("dl", "dlb"), "wen", "din", "din_b", ("zero_b", "one_b"), ("zero", "one")]
    w_gates = [GATES[key] for key in ("din_inv", "data_nand", "data_inv")]
    wn = max([size[0] for size in w_gates] + [SIZES["pull_down"][0]])
    wp = max([size[2] for size in w_gates] + [SIZES["data_precharge"][0], SIZES["data_equalize"][0]])
    w_channel, w_rows, y = logic_block(d, y_vdd_w, True, wn, wp, w_nets)
    x = 0.5
    x = inverter(d, w_channel, w_rows, x, GATES["din_inv"], "din", "din_b") + 0.27
    x = nand(d, w_channel, w_rows, x, GATES["data_nand"], "din_b", "wen", "zero_b") + 0.27
    x = inverter(d, w_channel, w_rows, x, GATES["data_inv"], "zero_b", "zero") + 0.27

    size = GATES["data_nand"]
    x_right = WIDTH - 0.5 - logic_length(2, max(size[1], size[3]))
    nand(d, w_channel, w_rows, x_right, size, "din", "wen", "one_b")
    size = GATES["data_inv"]
    x_right -= 0.27 + logic_length(1, max(size[1], size[3]))
    inverter(d, w_channel, w_rows, x_right, size, "one_b", "one")

    # data line pull-downs, mirrored about the centre just past the left gates
    def data_half(own, other, side):
        width, length = SIZES["pull_down"]
        net = "dl" if side == "left" else "dlb"
        gate = "zero" if side == "left" else "one"
        pull = Mos(d, "n", x, w_rows["n_y"], width, length, 1, "bottom", space=LOGIC_SPACE, narrow=True, end=LOGIC_END)
        assert WIDTH - pull.x + 0.27 <= x_right + 1e-6, "the right pull-down meets the right gates"
        li_to(d, pull.sd[0], pull.li_y[0][1], w_rows["vss"])
        w_channel.li(pull.sd[1], pull.li_y[1][0], net)
        w_channel.li(pull.gx[0], pull.gate_y[0], gate)

    both(d, data_half)

    # data line equalizer on the centre line, a precharge on each side
    width, length = SIZES["data_equalize"]
    equalize = Mos(d, "p", CENTRE - logic_length(1, length) / 2, w_rows["p_y"], width, length, 1, "top",
                   space=LOGIC_SPACE, narrow=True, end=LOGIC_END)
    w_channel.li(equalize.sd[0], equalize.li_y[0][1], "dl")
    w_channel.li(equalize.sd[1], equalize.li_y[1][1], "dlb")
    w_channel.li(equalize.gx[0], equalize.gate_y[0], "pre_b")

    def precharge_half(own, other, side):
        width, length = SIZES["data_precharge"]
        pre = Mos(d, "p", equalize.x - 0.27 - logic_length(1, length), w_rows["p_y"], width, length, 1, "top",
                  space=LOGIC_SPACE, narrow=True, end=LOGIC_END)
        li_to(d, pre.sd[0], pre.li_y[0][0], w_rows["vdd"])
        w_channel.li(pre.sd[1], pre.li_y[1][1], "dl" if side == "left" else "dlb")
        w_channel.li(pre.gx[0], pre.gate_y[0], "pre_b")

    both(d, precharge_half)
    for net in ("dl", "dlb"):
        stack_m3(d, DATA_X[net], w_channel.y[net])
        w_channel.mark(net, DATA_X[net])

    # the nets beside the data lines run edge to edge, so that the two halves see the same tracks
    for net in ("wen", "din", "pre_b"):
        w_channel.mark(net, 0.2)
        w_channel.mark(net, WIDTH - 0.2)
        ports[net] = ("met1", 0.3, w_channel.y[net])
    y_vss_w = y

    # column logic: the mux gate and header select inverters, then the break-before-make header gates
    blocks = [
        ("select", False, [f"sel_b{c}" for c in columns]
         + [per_column("sel"), per_column("rdc"), per_column("rdc_b")]),
        ("header", True, [f"rdc{c}" for c in columns]
         + [per_column("rdc_b"), per_column("read_g"), per_column("hold_g")]),
    ]
    channels = {"write": w_channel}
    rails = {"vdd": [y_vdd_w], "vss": [y_vss_w]}
    for name, flipped, nets in blocks:
        gates = {
            "select": lambda c: [(inverter, "sel_inv", (f"sel_b{c}", f"sel{c}")),
                                 (inverter, "rdc_inv", (f"rdc{c}", f"rdc_b{c}"))],
            "header": lambda c: [(nand_pair, "header_nand", ((f"rdc{c}", f"hold_g{c}", f"read_g{c}"),
                                                             (f"rdc_b{c}", f"read_g{c}", f"hold_g{c}")))],
        }[name]
        sizes = [GATES[key] for function, key, args in gates(0)]
        channel, rows, y_far = logic_block(d, y, flipped, max(size[0] for size in sizes),
                                           max(size[2] for size in sizes), nets)
        channels[name] = channel
        rails["vss" if flipped else "vdd"].append(y_far)
        for c in columns:
            width = sum(logic_length(FINGERS[function], max(GATES[key][1], GATES[key][3]))
                        for function, key, args in gates(c)) + 0.27 * (len(gates(c)) - 1)

            # long gates give up some of the edge margin, down to the well's enclosure
            margin = min(EDGE, (PITCH - width) / 2)
            assert margin >= 0.18, f"the {name} gates of column {c} overrun the pitch"
            x = c * PITCH + margin
            for function, key, args in gates(c):
                x = function(d, channel, rows, x, GATES[key], *args) + 0.27
        y = y_far
    for c in columns:
        for name, net in (("select", f"sel_b{c}"), ("header", f"rdc{c}")):
            channels[name].mark(net, 0.2)
            channels[name].mark(net, WIDTH - 0.2)
            ports[net] = ("met1", 0.3, channels[name].y[net])
    y_vss_top = y

    # write mux (nfets), read mux and precharge (pfets), headers
    select_channel = Channel(d, y_vss_top + 0.3, [per_column("sel")])
    y_b = select_channel.top + 0.54
    width_b = SIZES["write_mux"][0]
    bit_channel = Channel(d, y_b + width_b + 0.1, [per_column("bl"), "dl", "dlb", per_column("blb")])
    y_a2 = bit_channel.top + 0.1
    width_a2 = SIZES["read_mux"][0]
    gate_channel = Channel(d, y_a2 + width_a2 + 0.59, [f"pre_b{c}" for c in columns]
                           + [per_column("sel_b"), per_column("hold_g"), per_column("read_g")])
    y_a1 = gate_channel.top + 0.59
    height_a1 = max(SIZES["precharge"][0], SIZES["read_header"][0], SIZES["hold_header"][0])
    top_channel = Channel(d, y_a1 + height_a1 + 0.1, [per_column("bl"), per_column("blb"), per_column("vc"), "vddc"])
    y_vdd_top = top_channel.top + 0.35
    rail(d, "n", 0.0, WIDTH, y_vdd_top, 0.3, WIDTH - 0.3)
    d.box("nwell", 0.0, y_a2 - 0.3, WIDTH, y_vdd_top + 0.45)
    rails["vdd"].append(y_vdd_top)
    top = y_vdd_top + 0.7

    for c in columns:
        x0 = c * PITCH
        bl, blb, vc = f"bl{c}", f"blb{c}", f"vc{c}"

        # muxes: the read pfet and the write nfet of a bitline share their columns
        for width, length, kind, y, side, gate, target in (
                (SIZES["write_mux"][0], SIZES["write_mux"][1], "n", y_b, "bottom", f"sel{c}", select_channel),
                (SIZES["read_mux"][0], SIZES["read_mux"][1], "p", y_a2, "top", f"sel_b{c}", gate_channel)):
            left = Mos(d, kind, x0 + EDGE, y, width, length, 1, side)
            right = Mos(d, kind, x0 + PITCH - EDGE - left.length, y, width, length, 1, side)
            end = 1 if kind == "n" else 0
            for device, nets in ((left, ("dl", bl)), (right, (blb, "dlb"))):
                for column, net in enumerate(nets):
                    bit_channel.li(device.sd[column], device.li_y[column][end], net)
                target.li(device.gx[0], device.gate_y[0], gate)

        # equalizer between the read muxes
        width, length = SIZES["equalize"]
        middle = x0 + (left.x + left.length - x0 + right.x - x0) / 2
        equalize = Mos(d, "p", middle - (0.6 + length) / 2, y_a2 + width_a2 - width, width, length, 1, "top")
        assert equalize.x >= left.x + left.length + 0.27, "the equalizer does not fit between the read muxes"
        bit_channel.li(equalize.sd[0], equalize.li_y[0][0], bl)
        bit_channel.li(equalize.sd[1], equalize.li_y[1][0], blb)
        gate_channel.li(equalize.gx[0], equalize.gate_y[0], f"pre_b{c}")

        # precharge and headers
        width, length = SIZES["precharge"]
        pre = Mos(d, "p", x0 + EDGE, y_a1, width, length, 2, "bottom")
        # two read fingers about a shared vdd column, then the hold finger
        width = SIZES["read_header"][0]
        length = (SIZES["read_header"][1], SIZES["read_header"][1], SIZES["hold_header"][1])
        header = Mos(d, "p", pre.x + pre.length + 0.27, y_a1, width, length, 3,
                     gates=[([0, 1], "bottom"), ([2], "bottom")], space=0.36)
        assert header.x + header.length <= x0 + PITCH - EDGE, "the precharge and headers overrun the pitch"
        for device, nets in ((pre, (bl, "vdd", blb)), (header, (vc, "vdd", vc, "vddc"))):
            for column, net in enumerate(nets):
                if net == "vdd":
                    li_to(d, device.sd[column], device.li_y[column][1], y_vdd_top)
                else:
                    top_channel.li(device.sd[column], device.li_y[column][1], net)
        gate_channel.li(pre.gx[1], pre.gate_y[1], f"pre_b{c}")
        gate_channel.li(header.gx[0], header.gate_y[0], f"read_g{c}")
        gate_channel.li(header.gx[2], header.gate_y[2], f"hold_g{c}")

        # bitline and column supply pins
        for net in ("bl", "blb", "vc"):
            x = x0 + VERTICAL[net]
            top_channel.via(x, f"{net}{c}")
            spine(d, x, top_channel.y[f"{net}{c}"], top - 0.16)
            ports[f"{net}{c}"] = ("met2", x, top - 0.3)
            if net != "vc":
                bit_channel.via(x, f"{net}{c}")
                spine(d, x, bit_channel.y[f"{net}{c}"], top_channel.y[f"{net}{c}"])

        # verticals between blocks
        links = {
            "rdc": [(channels["select"], "rdc"), (channels["header"], "rdc")],
            "rdc_b": [(channels["select"], "rdc_b"), (channels["header"], "rdc_b")],
            "read_g": [(channels["header"], "read_g"), (gate_channel, "read_g")],
            "hold_g": [(channels["header"], "hold_g"), (gate_channel, "hold_g")],
            "sel_b": [(channels["select"], "sel_b"), (gate_channel, "sel_b")],
            "sel": [(channels["select"], "sel"), (select_channel, "sel")],
        }
        for net, ends in links.items():
            x = x0 + VERTICAL[net]
            ys = []
            for channel, name in ends:
                channel.via(x, f"{name}{c}")
                ys.append(channel.y[f"{name}{c}"])
            spine(d, x, min(ys), max(ys))

    # data lines on met3 from the bitline channel to the write driver
    for net in ("dl", "dlb"):
        stack_m3(d, DATA_X[net], bit_channel.y[net])
        bit_channel.mark(net, DATA_X[net])
        bit_channel.mark(net, 0.2)
        bit_channel.mark(net, WIDTH - 0.2)
        d.box("met3", DATA_X[net] - 0.15, w_channel.y[net] - 0.185, DATA_X[net] + 0.15, bit_channel.y[net] + 0.185)
    top_channel.mark("vddc", 0.2)
    top_channel.mark("vddc", WIDTH - 0.2)
    ports["vddc"] = ("met1", 0.3, top_channel.y["vddc"])
    for c in columns:
        gate_channel.mark(f"pre_b{c}", 0.2)
        gate_channel.mark(f"pre_b{c}", WIDTH - 0.2)
        ports[f"pre_b{c}"] = ("met1", 0.3, gate_channel.y[f"pre_b{c}"])
    for channel in list(channels.values()) + [select_channel, bit_channel, gate_channel, top_channel]:
        channel.draw()

    # supply and pre_b straps
    for y in rails["vdd"]:
        via1(d, STRAP["vdd"], y, True)
    spine(d, STRAP["vdd"], min(rails["vdd"]), max(rails["vdd"]))

    # a vss strap under each data line riser, so that both risers see the same shield over the column logic
    for x in (DATA_X["dl"], DATA_X["dlb"]):
        for y in rails["vss"]:
            via1(d, x, y, True)
        spine(d, x, min(rails["vss"]), max(rails["vss"]))
    joins = {"vdd": y_vdd_w, "vss": y_vss_w, "dl": w_channel.y["dl"], "dlb": w_channel.y["dlb"]}
    return ports, joins, top


def stack_m3(d, x, y):
    via1(d, x, y, True)
    via2(d, x, y)


def plot(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 220, 1100)


def main():
    parser = argparse.ArgumentParser(description="Draw the lovage bit slice.")
    parser.add_argument("gds", nargs="?", default="build/layout/lovage_slice.gds",
                        help="output GDS; a name of lovage_senseamp draws the sense amplifier alone")
    parser.add_argument("--plot", help="also write a PNG plot of the layout here")
    args = parser.parse_args()
    out = Path(args.gds)
    d = Drawing(out.stem)
    ports, sa_top = senseamp(d, 0.025)
    if out.stem == "lovage_slice":
        for net in ("dl", "dlb", "vdd", "vss"):
            del ports[net]
        more, joins, top = periphery(d, sa_top + 0.4)
        ports.update(more)

        # sense amplifier spines up into the write driver
        for net, key, sign in (("dl", "in", 1), ("dlb", "in", -1), ("vdd", "vdd", 1), ("vdd", "vdd", -1),
                               ("vss", "vss", 1), ("vss", "vss", -1)):
            x = CENTRE + sign * SPINE[key]
            spine(d, x, sa_top - 0.8, joins[net])
            via1(d, x, joins[net], True)
        ports["vdd"] = ("met1", 0.3, joins["vdd"])
        ports["vss"] = ("met1", 0.3, joins["vss"])
    for net, (layer, x, y) in ports.items():
        d.label(layer, net, x, y)
    d.write(out)
    if args.plot:
        plot(out, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# cur_comp.py   Draws the current comparator and its reset level
# ============================================================================

import sys

import klayout.db as db

from canvas import CUT, Canvas, new_layout, save

# ----------------------------------------------------------------------------
# rows and channels, um
# ----------------------------------------------------------------------------

STUB = 0.45          # li stub from a contact column out to its via stack
EDGE = 0.25          # slot edge to the outer via stack
METAL3_EDGE = 0.35   # the same where drops run in metal 3, at its wider spacing
TRACK = 0.50         # pitch of the metal 1 tracks in a channel
STUB_IN = 0.21       # stub centre inside the diffusion edge
TAP_W = 1.00
RPM = (86, 20)
POLYRES = (66, 13)
KINDS = {"n": ("nsdm", "psdm"), "nl": ("nsdm", "psdm"), "p": ("psdm", "nsdm")}


class Device:
    def __init__(self, name, kind, w, l, left, gate, right):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.left, self.gate, self.right = left, gate, right


def tap():
    return Device("tap", "tap", TAP_W, 0.0, None, None, None)


def gap(width):
    return Device("gap", "gap", width, 0.0, None, None, None)


class Row:
    """Devices side by side, diffusions aligned on the channel side.

    face is "up" when the channel lies above the row. Neighbours whose facing
    terminals carry the same net share one via stack.
    """

    def __init__(self, c, x, edge, face, kind, devices, layer="met2"):
        self.c, self.face, self.kind, self.layer = c, face, kind, layer
        edge_gap = self.edge_gap = EDGE if layer == "met2" else METAL3_EDGE
        self.drops, self.places, self.taps, self.lvt = [], {}, [], []
        self.edge = edge
        self.height = max(d.w for d in devices if d.kind not in ("tap", "gap"))
        self.stub_y = edge - STUB_IN if face == "up" else edge + STUB_IN
        last_net, last_x = None, None
        self.x0 = x
        for device in devices:
            if device.kind == "gap":
                x += device.w
                last_net = None
                continue
            if device.kind == "tap":
                self.draw_tap(x)
                x += TAP_W + 2 * edge_gap
                last_net = None
                continue
            if last_net is not None and last_net == device.left:
                stack_left = last_x
            else:
                stack_left = x + edge_gap
            x = self.draw_device(device, stack_left) + edge_gap
            last_net, last_x = device.right, x - edge_gap
        self.x1 = x

        # implants, the taps' own, low threshold
        bottom, top = self.span()
        own, other = KINDS[kind]
        start = self.x0
        for x1, x2 in self.taps:
            if x1 > start:
                c.box(own, start, bottom - 0.13, x1, top + 0.13)
            c.box(other, x1, bottom - 0.13, x2, top + 0.13)
            start = x2
        if self.x1 > start:
            c.box(own, start, bottom - 0.13, self.x1, top + 0.13)
        for x1, x2 in self.lvt:
            c.box("lvtn", x1, bottom - 0.18, x2, top + 0.18)

    def span(self):
        if self.face == "up":
            return self.edge - self.height, self.edge
        return self.edge, self.edge + self.height

    def draw_device(self, device, stack_left):
        c = self.c
        d = stack_left + STUB - 0.145
        y = self.edge - device.w if self.face == "up" else self.edge
        pad = "top" if self.face == "up" else "bottom"
        mos = c.mos(d, y, device.w, device.l, pad=pad)
        self.places[device.name] = mos
        stack_right = mos["right"] + STUB
        for column, stack, net in ((mos["left"], stack_left, device.left),
                                   (mos["right"], stack_right, device.right)):
            c.li_h(min(column, stack) - CUT / 2, max(column, stack) + CUT / 2, self.stub_y)
            c.li_v(column, min(self.stub_y - CUT / 2, mos["li"][0]), max(self.stub_y + CUT / 2, mos["li"][1]))
            c.stack(stack, self.stub_y)
            self.drops.append((net, stack, self.stub_y, self.layer))
        c.stack(*mos["gate"])
        self.drops.append((device.gate, mos["gate"][0], mos["gate"][1], self.layer))
        if device.kind == "nl":
            x1, x2 = d - 0.18, d + 2 * 0.29 + device.l + 0.18
            if self.lvt and x1 - self.lvt[-1][1] < 0.38:
                x1 = self.lvt.pop()[0]
            self.lvt.append((x1, x2))
        return stack_right

    def draw_tap(self, x):
        c = self.c
        bottom, top = self.span()
        x1, x2 = x + self.edge_gap + 0.295, x + self.edge_gap + 0.705
        cx, lo, hi = c.tap(x1, x2, bottom, top)
        c.stack(cx, self.stub_y)
        net = "vss" if self.kind != "p" else "vdd"
        self.drops.append((net, cx, self.stub_y, self.layer))
        c.box("li", cx - CUT / 2, min(lo, self.stub_y - CUT / 2), cx + CUT / 2, max(hi, self.stub_y + CUT / 2))
        self.taps.append((x, x + TAP_W + 2 * self.edge_gap))


class Channel:
    """Metal 1 tracks, one a net, fed by metal 2 drops from the rows"""

    def __init__(self, c, y0, nets):
        self.c, self.y0, self.nets = c, y0, nets
        self.points = {net: [] for net in nets}
        self.all_drops = []
        self.shapes = None

    def y(self, net):
        return self.y0 + 0.35 + TRACK * self.nets.index(net)

    @property
    def top(self):
        return self.y0 + 0.35 + TRACK * (len(self.nets) - 1) + 0.35

    def drop(self, net, x, y, layer="met2"):
        ty = self.y(net)
        c = self.c
        if layer == "met2":
            c.box("met2", x - 0.1, min(y, ty), x + 0.1, max(y, ty))
            c.via(x, ty)
            self.points[net].append(x)
            return
        land = self.landing(net, x, y)
        for px, py in ((x, y), (land, ty)):
            c.box("via2", px - 0.1, py - 0.1, px + 0.1, py + 0.1)
            c.box("met2", px - 0.16, py - 0.185, px + 0.16, py + 0.185)
            c.box("met3", px - 0.165, py - 0.165, px + 0.165, py + 0.165)
        c.box("met3", x - 0.15, min(y, ty), x + 0.15, max(y, ty))
        c.box("met3", min(x, land) - 0.165, ty - 0.165, max(x, land) + 0.165, ty + 0.165)
        c.via(land, ty)
        self.points[net].append(land)

    def landing(self, net, x, y):
        """Nearest x on the track where the landing keeps its spacings.

        A metal 3 drop lands through a metal 2 pad, so it moves along its
        track, in metal 3, away from the other row's metal 2 drops.
        """
        if self.shapes is None:
            self.collect()
        ty = self.y(net)
        own = [ox for other, ox, oy, layer in self.all_drops
               if other == net and layer == "met2" and abs(ox - x) < 3.0]
        own += [ox for ox in self.points[net] if abs(ox - x) < 3.0]
        steps = sorted({round(ox - x, 3) for ox in own if ox != x}, key=abs)
        steps += [0.0] + [sign * 0.05 * k for k in range(1, 120) for sign in (1, -1)]
        for step in steps:
            xl = x + step
            if any(0.001 < abs(ox - xl) < 0.5 for ox in own):
                continue
            jog = ("met3", (min(x, xl) - 0.165, ty - 0.165, max(x, xl) + 0.165, ty + 0.165))
            pad = ("met2", (xl - 0.16, ty - 0.185, xl + 0.16, ty + 0.185))
            if self.clear(net, [jog, pad]):
                self.shapes.append((net,) + jog)
                self.shapes.append((net,) + pad)
                return xl
        raise RuntimeError(f"no landing for {net} at x {x:.2f}")

    def collect(self):
        """Metal 2 and metal 3 shapes of every drop, before any landing"""
        self.shapes = []
        for net, x, y, layer in self.all_drops:
            ty = self.y(net)
            lo, hi = min(y, ty), max(y, ty)
            if layer == "met2":
                self.shapes.append((net, "met2", (x - 0.1, lo, x + 0.1, hi)))
                self.shapes.append((net, "met2", (x - 0.16, ty - 0.13, x + 0.16, ty + 0.13)))
            else:
                self.shapes.append((net, "met3", (x - 0.15, lo - 0.165, x + 0.15, hi + 0.165)))
                self.shapes.append((net, "met3", (x - 0.165, y - 0.165, x + 0.165, y + 0.165)))
                self.shapes.append((net, "met2", (x - 0.16, y - 0.185, x + 0.16, y + 0.185)))

    def clear(self, net, shapes, strict=False):
        space = {"met2": 0.14, "met3": 0.3}
        for layer, (x1, y1, x2, y2) in shapes:
            for other, other_layer, (a1, b1, a2, b2) in self.shapes:
                if (other == net and not strict) or other_layer != layer:
                    continue
                dx = max(0.0, a1 - x2, x1 - a2)
                dy = max(0.0, b1 - y2, y1 - b2)
                if (dx * dx + dy * dy) ** 0.5 < space[layer] - 1e-6:
                    return False
        return True

    def draw(self):
        for net, xs in self.points.items():
            if xs:
                ty = self.y(net)
                self.c.box("met1", min(xs) - 0.16, ty - 0.145, max(xs) + 0.16, ty + 0.145)


def check_drops(channels):
    """Lists metal 2 drops of different nets that would touch"""
    found = []
    for channel in channels:
        spans = []
        for net, x, y, layer in channel.all_drops:
            ty = channel.y(net)
            if layer == "met2":
                spans.append((net, x, min(y, ty) - 0.13, max(y, ty) + 0.13))
        for i, a in enumerate(spans):
            for b in spans[i + 1:]:
                if a[0] != b[0] and abs(a[1] - b[1]) < 0.47 and a[2] < b[3] and b[2] < a[3]:
                    found.append((a, b))
    return found


# ----------------------------------------------------------------------------
# poly resistor segments
# ----------------------------------------------------------------------------

HEAD = 2.08          # contact head beyond the resistor body
STRIP = 0.35
STRIP_PITCH = 0.70


def segment(c, x, y, length):
    """One 0.35 um high-resistance poly strip with a contact head at each end.

    Returns the li heads as (x centre, bottom head y range, top head y range).
    Magic reads the body between the heads as res_high_po_0p35 of this length.
    """
    c.box("poly", x, y, x + STRIP, y + length + 2 * HEAD)
    c.cell.shapes(c.cell.layout().layer(*POLYRES)).insert(
        db.DBox(x, y + HEAD + c.dy, x + STRIP, y + HEAD + length + c.dy))
    heads = []
    for y0 in (y + 0.08, y + length + HEAD):
        c.box("licon", x + 0.08, y0, x + 0.27, y0 + 2.0)
        c.box("li", x, y0 - 0.08, x + STRIP, y0 + 2.08)
        heads.append((y0 - 0.08, y0 + 2.08))
    return x + STRIP / 2, heads[0], heads[1]


def jumper(c, x1, x2, y):
    for x in (x1, x2):
        c.mcon(x, y)
    c.box("met1", x1 - 0.145, y - 0.145, x2 + 0.145, y + 0.145)


# ----------------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------------

D = Device

# a tap between the long pull-ups for the latch-up distance
STARTUP = [
    tap(),
    D("xstart_pu2", "p", 0.42, 20, "vdd", "vss", "pull"),
    tap(),
    D("xstart_pu1", "p", 0.42, 20, "pull", "vss", "start"),
    tap(),
]

PMOS = [
    tap(),
    D("xbias_pm", "p", 8, 4, "nbias", "pbias", "vdd"),
    D("xbias_pd", "p", 8, 4, "vdd", "pbias", "pbias"),
    D("xref_src", "p", 8, 4, "vdd", "pbias", "vfollow"),
    D("xreset_p", "p", 4, 0.15, "in", "reset_b", "hold"),
    tap(),
    D("xdl_in_p", "p", 0.84, 0.15, "clk_b", "clk", "vdd"),
    D("xdl_a_p", "p", 0.42, 0.15, "slow_a", "clk_b", "vdd"),
    D("xdl_b_p", "p", 0.42, 0.15, "vdd", "slow_a", "slow_b"),
    D("xdl_c_p", "p", 0.42, 0.5, "vdd", "slow_b", "clk_late"),
    D("xdl_d_p", "p", 2, 0.15, "clkd", "clk_late", "vdd"),
    D("xrs_pa", "p", 0.84, 0.15, "vdd", "clk", "reset_m"),
    D("xrs_pb", "p", 0.84, 0.15, "reset_m", "clk_late", "reset"),
    D("xrs_bp", "p", 0.84, 0.15, "reset_b", "reset", "vdd"),
    tap(),
]

LOGIC = [
    tap(),
    D("xdl_in_n", "n", 0.42, 0.15, "clk_b", "clk", "vss"),
    D("xdl_a_n", "n", 0.42, 5.5, "vss", "clk_b", "slow_a"),
    D("xdl_b_n", "n", 0.42, 5.5, "vss", "slow_a", "slow_b"),
    D("xdl_c_n", "n", 0.42, 0.5, "vss", "slow_b", "clk_late"),
    D("xdl_d_n", "n", 1, 0.15, "clkd", "clk_late", "vss"),
    D("xrs_na", "n", 0.42, 0.15, "vss", "clk", "reset"),
    D("xrs_nb", "n", 0.42, 0.15, "reset", "clk_late", "vss"),
    D("xrs_bn", "n", 0.42, 0.15, "vss", "reset", "reset_b"),
    tap(),
    D("xreset_d", "nl", 0.42, 1.4, "in", "reset_b", "in"),
    D("xreset_n_a", "nl", 1.5, 0.35, "in", "reset", "hold"),
    D("xreset_n_b", "nl", 1.5, 0.35, "hold", "reset", "in"),
] + [D(f"xfollow_{k}", "nl", 4, 1, *(("hold", "vfollow", "vdd") if k % 2 else ("vdd", "vfollow", "hold")))
     for k in range(1, 9)] + [tap()] + [
    D(f"xfollow_{k}", "nl", 4, 1, *(("hold", "vfollow", "vdd") if k % 2 else ("vdd", "vfollow", "hold")))
    for k in range(9, 17)] + [
    tap(),
]

BIAS = [
    tap(),
    D("xbias_nd", "n", 1, 2, "nbias", "nbias", "vss"),
    D("xstart_pd", "n", 4, 2, "vss", "nbias", "start"),
    tap(),
    D("xstart_kk", "n", 0.42, 1, "vss", "start", "pbias"),
    D("xbias_nk", "n", 8, 2, "pbias", "nbias", "degen"),
    tap(),
    D("xref_shift", "nl", 8, 1, "vfollow", "vfollow", "vref"),
    D("xref_dtop", "n", 0.42, 1.5, "vref", "vref", "vmid"),
    D("xref_dbot", "n", 0.42, 1.5, "vmid", "vref", "vss"),
    D("xsink_1", "n", 0.42, 1.5, "vss", "hold", "hold"),
    D("xsink_2", "n", 0.42, 1.5, "hold", "hold", "vss"),
    D("xsink_3", "n", 0.42, 1.5, "vss", "hold", "hold"),
    D("xsink_4", "n", 0.42, 1.5, "hold", "hold", "vss"),
    tap(),
]

# preamplifier fingers in the order A B B A, tail sharing the first source
PREAMP = [
    tap(),
    D("xpre_tail", "n", 4, 2, "vss", "nbias", "tail"),
    D("xpre_in_a", "nl", 2, 2, "tail", "in", "outn"),
    D("xpre_ref_a", "nl", 2, 2, "outp", "hold", "tail"),
    D("xpre_ref_b", "nl", 2, 2, "tail", "hold", "outp"),
    D("xpre_in_b", "nl", 2, 2, "outn", "in", "tail"),
    tap(),
]

# nets that cross between the logic and pmos channels inside the block
BRIDGES = ["slow_a", "clk_late", "slow_b", "clkd", "clk_b"]

# nets joined at a shared stack only
LOCAL = {"vmid", "reset_m"}

# channel tracks, bottom up
TOP_NETS = ["pull", "start", "vss", "vdd"]
# The node (in) has only quiet neighbours, vss, vdd and the held level,
# because a clock track beside it couples each edge into its 210 fF. The
# follower gates (vfollow) keep clear of the clocks too. An edge on that
# slow node moves hold after the release, which the preamplifier reads as
# an offset.
LOGIC_NETS = ["reset_b", "reset", "clk", "clk_b", "slow_b", "clk_late", "clkd", "slow_a", "vdd",
              "vfollow", "hold", "in", "vss"]
PMOS_NETS = ["reset", "clkd", "clk_late", "clk", "clk_b", "reset_b", "slow_b", "slow_a", "vdd",
             "nbias", "pbias", "vfollow", "hold", "in"]
B_NETS = ["outn", "tail", "outp", "vss", "in", "hold", "vdd", "nbias", "degen",
          "start", "pbias", "vfollow", "vref"]


SPINE_PITCH = 0.70
LOAD_SEGMENTS = 10
LOAD_LENGTH = 19.0   # ten of them make the 190 um loads
BIAS_SEGMENTS = 10
BIAS_LENGTH = 17.0   # ten of them make the 170 um bias resistor
CAPS = [("in", 7.0), ("outn", 5.0), ("outp", 5.0), ("vfollow", 7.0)]
PORTS = {"in": "B", "outn": "B", "outp": "B", "hold": "B", "clk": "L", "clkd": "L", "vdd": "L", "vss": "L"}


def resistors(c, x0, y_top):
    """Both loads interleaved, then the bias resistor, tops aligned at y_top.

    Returns the drops of the terminals.
    """
    drops = []
    load_y = y_top - LOAD_LENGTH - 2 * HEAD
    strips = {}
    for k in range(LOAD_SEGMENTS):
        for side, offset in (("n", 0), ("p", 1)):
            x = x0 + (2 * k + offset) * STRIP_PITCH
            strips[side, k] = segment(c, x, load_y, LOAD_LENGTH)
    for side, step in (("n", 0.0), ("p", 0.55)):
        for k in range(LOAD_SEGMENTS - 1):
            xa, bottom_a, top_a = strips[side, k]
            xb = strips[side, k + 1][0]
            if k % 2 == 0:
                jumper(c, xa, xb, bottom_a[0] + 0.35 + step)
            else:
                jumper(c, xa, xb, top_a[1] - 0.85 - step)
    ends = [(strips["n", 0], "vdd"), (strips["p", 0], "vdd"),
            (strips["n", LOAD_SEGMENTS - 1], "outn"), (strips["p", LOAD_SEGMENTS - 1], "outp")]

    # bias resistor, serpentine through li bridges
    bias_x = x0 + (2 * LOAD_SEGMENTS + 1) * STRIP_PITCH
    bias_y = y_top - BIAS_LENGTH - 2 * HEAD
    bias = [segment(c, bias_x + k * STRIP_PITCH, bias_y, BIAS_LENGTH) for k in range(BIAS_SEGMENTS)]
    for k in range(BIAS_SEGMENTS - 1):
        head = bias[k][1] if k % 2 == 0 else bias[k][2]
        c.box("li", bias[k][0] - STRIP / 2, head[0], bias[k + 1][0] + STRIP / 2, head[1])
    ends += [(bias[0], "degen"), (bias[-1], "vss")]

    for (x, bottom, top), net in ends:
        c.stack(x, top[1] - 0.3)
        drops.append((net, x, top[1] - 0.3, "met2"))

    # implants and markers over the block
    x1, x2 = x0 - 0.2, bias[-1][0] + STRIP / 2 + 0.2
    y1, y2 = load_y - 0.2, y_top + 0.2
    c.cell.shapes(c.cell.layout().layer(*RPM)).insert(db.DBox(x1, y1, x2, y2))
    c.box("psdm", x1, y1, x2, y2)
    c.box("npc", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    return drops


def island_x(channel, net, x, size):
    ty = channel.y(net)
    for step in [sign * 0.05 * k for k in range(0, int(size * 10)) for sign in (1, -1)]:
        ix = x + size / 2 + step
        island = [("met3", (ix - 0.35, ty - 0.35, ix + 0.35, ty + 0.35)),
                  ("met2", (ix - 0.2, ty - 0.2, ix + 0.2, ty + 0.2))]
        own = [px for px in channel.points[net] if 0.001 < abs(px - ix) < 0.5]
        if abs(step) < size / 2 - 0.4 and not own and channel.clear(net, island, strict=True):
            return ix
    return None


def capacitors(c, channel, x_start, y0, spine_x):
    """The four MIM capacitors on one shared bottom plate at vss"""
    x = x_start
    for net, size in CAPS:
        # A capacitor moves right until its island finds room over its own plate.
        ty = channel.y(net)
        for shift in [0.5 * k for k in range(60)]:
            ix = island_x(channel, net, x + shift, size)
            if ix is not None:
                x += shift
                break
        else:
            raise RuntimeError(f"no island for {net}")
        c.mim(x, y0, x + size, y0 + size)

        # top plate up to an island over the net's track
        island = [("met3", (ix - 0.35, ty - 0.35, ix + 0.35, ty + 0.35)),
                  ("met2", (ix - 0.2, ty - 0.2, ix + 0.2, ty + 0.2))]
        channel.shapes += [(net,) + shape for shape in island]
        c.box("met4", min(ix, x + size / 2) - 0.4, y0 + size - 0.5, max(ix, x + size / 2) + 0.4, y0 + size)
        c.box("met4", ix - 0.4, y0 + size - 0.5, ix + 0.4, ty + 0.4)
        c.box("met3", ix - 0.35, ty - 0.35, ix + 0.35, ty + 0.35)
        c.box("via3", ix - 0.1, ty - 0.1, ix + 0.1, ty + 0.1)
        c.box("via2", ix - 0.1, ty - 0.1, ix + 0.1, ty + 0.1)
        c.box("met2", ix - 0.2, ty - 0.2, ix + 0.2, ty + 0.2)
        c.via(ix, ty)
        channel.points[net].append(ix)
        x += size + 2.0

    # shared bottom plate, out to the vss spine
    c.box("met3", spine_x - 0.3, y0 - 0.14, x - 2.0 + 0.14, y0 + 5.14)
    c.box("met3", x_start - 0.14, y0 - 0.14, x - 2.0 + 0.14, y0 + 7.14)
    for k in range(6):
        c.box("via2", spine_x - 0.1, y0 + 0.3 + 0.8 * k, spine_x + 0.1, y0 + 0.5 + 0.8 * k)
    c.box("met2", spine_x - 0.15, y0, spine_x + 0.15, y0 + 5.0)


def draw():
    layout, top = new_layout("cur_comp")
    c = Canvas(layout, top)
    spine_nets = ["clk", "reset", "reset_b", "vdd", "start", "pbias", "nbias", "vfollow", "hold",
                  "in", "vss"]
    spines = {net: 0.4 + SPINE_PITCH * k for k, net in enumerate(spine_nets)}
    x_rows = 0.4 + SPINE_PITCH * len(spine_nets) + 0.4

    # bottom band: preamplifier row and resistors, facing channel B
    band_top = 25.0
    preamp = Row(c, x_rows, band_top, "up", "n", PREAMP)
    res_drops = resistors(c, preamp.x1 + 1.5, band_top)
    channel_b = Channel(c, band_top + 0.65, B_NETS)
    bias_edge = channel_b.top + 0.65
    bias = Row(c, x_rows, bias_edge, "down", "n", BIAS, layer="met3")

    # the other rows each face a channel of their own
    channel_logic = Channel(c, bias_edge + bias.height + 0.3, LOGIC_NETS)
    logic_edge = channel_logic.top + 0.65
    logic = Row(c, x_rows, logic_edge, "down", "n", LOGIC)
    channel_pmos = Channel(c, logic_edge + logic.height + 0.3, PMOS_NETS)
    pmos_edge = channel_pmos.top + 0.65
    pmos = Row(c, x_rows, pmos_edge, "down", "p", PMOS)
    channel_top = Channel(c, pmos_edge + pmos.height + 0.3, TOP_NETS)
    startup_edge = channel_top.top + 0.65
    startup = Row(c, x_rows, startup_edge, "down", "p", STARTUP)
    c.box("nwell", x_rows - 0.2, pmos_edge - 0.6, max(pmos.x1, startup.x1) + 0.2, startup_edge + 0.42 + 0.4)

    # drops into the channels
    channel_b.all_drops = preamp.drops + res_drops + bias.drops
    channel_logic.all_drops = logic.drops
    channel_pmos.all_drops = pmos.drops
    channel_top.all_drops = startup.drops
    channels = (channel_b, channel_logic, channel_pmos, channel_top)
    for channel in channels:
        channel.all_drops = [d for d in channel.all_drops if d[0] not in LOCAL]
        for net, x, y, layer in channel.all_drops:
            channel.drop(net, x, y, layer)
    capacitors(c, channel_b, x_rows + 1.0, 1.0, spines["vss"])

    # The delay chain's nodes cross between the two channels over the long
    # gates of xdl_a_n and xdl_b_n. Routed out to spines on the left edge, they
    # carried enough wire to stretch t_d by two thirds.
    taken = [d[1] for d in logic.drops + pmos.drops]
    bridges = []
    x = logic.places["xdl_a_n"]["left"]
    for net in BRIDGES:
        while any(abs(x - other) < 0.5 for other in taken) or \
                any(abs(x - other) < (1.2 if "slow" in net + other_net else 0.5)
                    for other_net, other in bridges):
            x += 0.05
        taken.append(x)
        bridges.append((net, x))
        low, high = channel_logic.y(net), channel_pmos.y(net)
        c.box("met2", x - 0.1, low, x + 0.1, high)
        for channel, y in ((channel_logic, low), (channel_pmos, high)):
            c.via(x, y)
            channel.points[net].append(x)
        channel_logic.all_drops.append((net, x, high, "met2"))
        channel_pmos.all_drops.append((net, x, low, "met2"))
    assert x < logic.places["xdl_b_n"]["right"]

    clashes = check_drops(channels)
    if clashes:
        raise RuntimeError(f"metal 2 drops touch: {clashes}")

    # spines on the left edge, tracks out to them
    for net, sx in spines.items():
        ys = [ch.y(net) for ch in channels if net in ch.nets and ch.points[net]]
        lo = min(ys) if net != "vss" else 1.0
        c.box("met2", sx - 0.15, lo - 0.15, sx + 0.15, max(ys) + 0.15)
        for ch in channels:
            if net in ch.nets and ch.points[net]:
                c.via(sx, ch.y(net))
    for ch in channels:
        ch.draw()
        for net in ch.nets:
            if net in spines and ch.points[net]:
                ty = ch.y(net)
                c.box("met1", spines[net] - 0.16, ty - 0.145, min(ch.points[net]), ty + 0.145)

    # ports
    for net, name in PORTS.items():
        ch = channel_b if name == "B" else channel_logic
        x = max(ch.points[net])
        ty = ch.y(net)
        c.label("met1", net, x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
    return layout


def main():
    save(draw(), "cur_comp")


if __name__ == "__main__":
    sys.exit(main())

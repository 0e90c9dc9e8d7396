#!/usr/bin/env python3
# ============================================================================
# out_mirror.py   Draws the cascoded PMOS output mirror
# ============================================================================

import sys

from canvas import CUT, Canvas, new_layout, save

# ----------------------------------------------------------------------------
# plan, um
# ----------------------------------------------------------------------------

# Bands from the bottom: substrate tap and vbias, follower row, the channel of
# the middle band, small devices and cascodes, the din/dcv/dts channel, the
# mirror row, its vdd and line tracks. Below the capacitors, li stays inside
# the devices, metal 1 runs up and down and metal 2 runs across.
YF = 2.00          # follower row
YM = 23.00         # small devices and cascodes
YT = 33.00         # mirror row

# The cascode bias band is drawn below all of the above, which is raised by
# BAND. Its nets reach the rest on metal 1 risers at both ends.
BAND   = 11.00
YB     = 5.60
BIAS_X0 = 2.50

# follower row: 24 replica units and a dummy at each end
UNIT_X0    = 2.00
UNIT_PITCH = 5.90
UNITS      = 26

# mirror row: A input, B conversion, C test, D dummy
MIRROR_X0    = 64.40
MIRROR_PITCH = 7.00
MIRROR_PLAN  = "DABCCBAABCCBAD"

# Cascode row, the park cascode P beside each conversion cascode. Its x is
# set so that no cascode source strap meets a mirror drain strap in the
# channel between the rows.
CASCODE_X0    = 97.815
CASCODE_PITCH = 1.75
CASCODE_PLAN  = "DABPCCPBAABPCCPBAD"

MIRROR = {"A": "din", "B": "dcv", "C": "dts"}
CASCODE = {
    "A": ("din", "vcasp", "mir"),
    "B": ("dcv", "gconv", "conv"),
    "P": ("dcv", "gpark", "park"),
    "C": ("dts", "gtest", "test_out"),
}

# Small nfets from the left, as (name, w, l, left, gate, right, lvt). The
# low-threshold ones sit together under one lvtn shape.
NFETS = [
    ("xka2",  5.00, 5.00, "vss",    "vbias", "ka2",      False),
    ("xka1",  5.00, 5.00, "ka2",    "vbias", "ka",       False),
    ("xksa",  0.42, 0.30, "ka",     "vdd",   "tsk",      False),
    ("xsk",   10.0, 0.50, "tsk",    "gsink", "test_out", True),
    ("xbn2",  10.0, 1.00, "vss",    "bn",    "bn",       True),
    ("xbn1",  10.0, 0.50, "bn",     "vcasn", "vcasn",    True),
    ("xsenn", 0.42, 0.15, "vcasn",  "tm",    "gsink",    True),
    ("xfol",  10.0, 0.50, "fol",    "mir",   "vdd",      True),
    ("xksb",  0.42, 0.30, "kb",     "vdd",   "tsk",      False),
    ("xkb1",  5.00, 5.00, "kb2",    "vbias", "kb",       False),
    ("xkb2",  5.00, 5.00, "vss",    "vbias", "kb2",      False),
    ("xsoff", 0.42, 0.15, "vss",    "tmb",   "gsink",    False),
    ("xtmn",  0.42, 0.15, "vss",    "tm",    "tmb",      False),
    ("xten",  0.42, 0.15, "vcasp",  "tm",    "gtest",    False),
    ("xsln",  0.42, 0.15, "vss",    "sel",   "selb",     False),
    ("xscn",  0.42, 0.15, "vcasp",  "sel",   "gconv",    False),
    ("xspn",  0.42, 0.15, "vcasp",  "selb",  "gpark",    False),
]
NFET_X0 = 2.50
PTAP_X  = (1.40, 1.81)

# small pfets left of the cascode row
PFETS = [
    ("xbp",   1.00, 8.00, "vdd",   "vcasp_ref", "vcasp_ref"),
    ("xbpn",  1.00, 8.00, "vdd",   "vcasp_ref", "vcasn"),
    ("xtmp",  0.42, 0.15, "vdd",   "tm",    "tmb"),
    ("xtoff", 0.42, 0.15, "vdd",   "tm",    "gtest"),
    ("xsen",  0.42, 0.15, "vcasn", "tmb",   "gsink"),
    ("xslp",  0.84, 0.15, "vdd",   "sel",   "selb"),
    ("xscp",  0.42, 1.00, "vdd",   "sel",   "gconv"),
    ("xspp",  0.42, 1.00, "vdd",   "selb",  "gpark"),
]
PFET_X0 = 64.60
GAP     = 0.60

# the level shift's pfet, right of the cascode row
XBPR = ("xbpr", 1.00, 8.00, "vdd", "vcasp_ref", "vcasp_gate")
XBPR_X = 131.50

# Bias band from the left, as (name, w, l, left, gate, right). The replica
# diode sits between the follower fingers.
BIAS = (
    [(f"xbk{n}", 5.00, 5.00, "vss", "vbias", "vcasp") for n in range(4)]
    + [("xbsr0", 5.00, 5.00, "vss", "vbias", "bu0"),
       ("xbsw0", 0.42, 0.30, "bu0", "vdd", "vcasp_ref")]
    + [(f"xbf{n}", 2.00, 0.50, "vdd", "vcasp_gate", "vcasp") for n in range(4)]
    + [("xbnr", 2.00, 0.50, "vcasp_ref", "vcasp_gate", "vcasp_gate")]
    + [(f"xbf{n}", 2.00, 0.50, "vdd", "vcasp_gate", "vcasp") for n in range(4, 8)]
    + [("xbsw1", 0.42, 0.30, "bu1", "vdd", "vcasp_ref"),
       ("xbsr1", 5.00, 5.00, "vss", "vbias", "bu1")]
    + [(f"xbk{n}", 5.00, 5.00, "vss", "vbias", "vcasp") for n in range(4, 8)]
)

# well and its tap columns
NWELL     = (62.90, 163.70, YM - 1.45, YT + 10.50)
WELL_ROWS = (YM - 0.895, YT + 9.95)
NTAP_X    = [(63.40, 63.81), (162.80, 163.21)]
PSDM_WELL = (64.20, 162.60)

# risers, metal 1
RISERS = {"vss": 0.35, "vbias": 0.95, "vdd": 164.20, "fol": 164.80}

# metal 2 tracks of each channel, centres
TRACKS = {
    "bottom": {"vbias": 1.15},
    "follower": {"vdd": 8.90, "fol": 9.50},
    "middle": {net: 10.20 + 0.50 * n for n, net in enumerate([
        "vss", "vbias", "vdd", "ka2", "ka", "tsk", "kb", "kb2", "vcasp_ref", "bn",
        "gsink", "test_out", "vcasn", "tm", "tmb", "fol", "mir", "gtest",
        "sel", "selb", "gconv", "gpark", "vcasp", "conv", "park"])},
    "drains": {"din": 31.20, "dcv": 31.70, "dts": 32.20},
    "top": {"vdd": 43.80, "line": 44.40},
}

# vcasp_gate runs only right of the cascode row, where ka2's track is free
TRACKS["middle"]["vcasp_gate"] = TRACKS["middle"]["ka2"]

BAND_TRACKS = {"band": {net: 1.20 + 0.50 * n for n, net in enumerate([
    "vss", "vbias", "vdd", "bu0", "bu1", "vcasp_ref", "vcasp_gate", "vcasp"])}}

# Band risers, metal 1. vbias climbs right of the follower row's vss rail.
BAND_RISERS = {"vss": 0.35, "vbias": 157.00, "vdd": 164.20,
               "vcasp": 165.40, "vcasp_ref": 166.00, "vcasp_gate": 166.60}
BAND_JOINS = {"vss": ("rail", None), "vbias": ("bottom", "vbias"), "vdd": ("follower", "vdd"),
              "vcasp": ("middle", "vcasp"), "vcasp_ref": ("middle", "vcasp_ref"),
              "vcasp_gate": ("middle", "vcasp_gate")}
VSS_RAIL = (0.12, 0.69)
TAP_ROW  = (0.20, 0.61)

# capacitors: vcasp on the left, mir in the middle, vcasp_ref on the right
CAP_VCASP = (3.50, 11.30, 35.50, 43.30)
CAP_MIR   = (38.00, 7.30, 74.00, 43.30)
CAP_REF   = (79.00, 7.30, 151.00, 43.30)


# ----------------------------------------------------------------------------
# wiring helpers
# ----------------------------------------------------------------------------

class Wiring:
    """Straps down or up to the metal 2 track of a net, and the spans of the tracks"""

    def __init__(self, c, table=TRACKS):
        self.c = c
        self.table = table
        self.points = {}

    def to_track(self, channel, net, x, y_end):
        """Metal 1 from y_end to the track of net, with a via on the track"""
        y = self.table[channel][net]
        self.c.box("met1", x - 0.13, min(y, y_end) - 0.145, x + 0.13, max(y, y_end) + 0.145)
        self.c.via(x, y)
        self.points.setdefault((channel, net), []).append(x)

    def strap(self, channel, net, x, device):
        """Contact column of a device to its track"""
        cuts = device["cuts"]
        self.c.strap(x, cuts[0] - CUT / 2, cuts[-1] + CUT / 2, vias=False)
        y_end = cuts[0] if self.table[channel][net] < cuts[0] else cuts[-1]
        self.to_track(channel, net, x, y_end)

    def gate(self, channel, net, device):
        x, y = device["gate"]
        self.c.mcon(x, y)
        self.to_track(channel, net, x, y)

    def tracks(self):
        for (channel, net), xs in self.points.items():
            y = self.table[channel][net]
            x1, x2 = min(xs), max(xs)
            if net in RISERS:
                x1, x2 = min(x1, RISERS[net]), max(x2, RISERS[net])
            self.c.box("met2", x1 - 0.16, y - 0.14, x2 + 0.16, y + 0.14)


def pad_left(x, l):
    """Gate contact beside the diffusion for short gates, between the straps otherwise"""
    return x - 0.45 if l < 1.0 else None


# ----------------------------------------------------------------------------
# follower row
# ----------------------------------------------------------------------------

def unit(c, wires, ux, dummy):
    source = c.mos(ux, YF, 5.0, 5.0, pad="bottom")
    switch = c.mos(ux + 3.40, YF + 5.50, 0.42, 0.30, pad="top", pad_x=ux + 2.90)

    # source drain to switch source in li, under the switch
    link_y = YF + 5.25
    c.li_v(source["right"], source["li"][1] - 0.2, link_y + CUT / 2)
    c.li_h(switch["left"] - CUT / 2, source["right"] + CUT / 2, link_y)
    c.li_v(switch["left"], link_y - CUT / 2, switch["li"][0] + 0.1)

    # source to the vss rail
    cuts = source["cuts"]
    c.strap(source["left"], cuts[0] - CUT / 2, cuts[-1] + CUT / 2, vias=False)
    c.box("met1", source["left"] - 0.13, VSS_RAIL[0], source["left"] + 0.13, cuts[0])

    gx, gy = source["gate"]
    c.mcon(gx, gy)
    if not dummy:
        wires.to_track("bottom", "vbias", gx, gy)
        wires.strap("follower", "fol", switch["right"], switch)
        wires.gate("follower", "vdd", switch)
        return

    # dummy: both gates, the link and the switch drain on vss
    c.box("met1", gx - 0.13, VSS_RAIL[0], gx + 0.13, gy)
    sx, sy = switch["gate"]
    c.mcon(sx, sy)
    c.box("met1", sx - 0.13, gy, sx + 0.13, sy)
    c.strap(source["right"], cuts[0] - CUT / 2, cuts[-1] + CUT / 2, vias=False)
    c.box("met1", source["right"] - 0.13, VSS_RAIL[0], source["right"] + 0.13, cuts[0])
    top = switch["cuts"][0]
    c.mcon(switch["right"], top)
    c.box("met1", switch["right"] - 0.13, VSS_RAIL[0], switch["right"] + 0.13, top + 0.145)


def substrate_tap(c, right):
    """Substrate tap row along the bottom, up to right, in its psdm"""
    (y1, y2), x1 = TAP_ROW, 0.20
    # 0.125 round the tap (psd.5a), 0.2 past its right end
    c.box("psdm", x1 - 0.125, y1 - 0.125, right + 0.2, y2 + 0.125)
    c.tap_row(x1, right, y1, y2)


def follower_row(c, wires):
    right = UNIT_X0 + (UNITS - 1) * UNIT_PITCH + 5.58
    c.box("nsdm", UNIT_X0 - 0.4, YF - 0.60, right + 0.4, YF + 6.10)
    substrate_tap(c, right)
    c.box("met1", RISERS["vss"] - 0.13, VSS_RAIL[0], right, VSS_RAIL[1])
    c.label("met1", "vss", 0.30, VSS_RAIL[0], 0.70, VSS_RAIL[1])
    for n in range(UNITS):
        unit(c, wires, UNIT_X0 + n * UNIT_PITCH, n in (0, UNITS - 1))


# ----------------------------------------------------------------------------
# middle band: small devices and the cascode row
# ----------------------------------------------------------------------------

def small_fets(c, wires):
    x = NFET_X0
    lvt = []
    for name, w, l, left, gate, right, low in NFETS:
        x += 0.0 if l >= 1.0 else 0.45
        device = c.mos(x, YM, w, l, pad="bottom", pad_x=pad_left(x, l))
        wires.strap("middle", left, device["left"], device)
        wires.strap("middle", right, device["right"], device)
        wires.gate("middle", gate, device)
        if low:
            lvt.append((x, x + 0.58 + l))
        x += 0.58 + l + GAP
    right = x - GAP
    c.box("lvtn", lvt[0][0] - 0.70, YM - 0.70, lvt[-1][1] + 0.40, YM + 10.20)
    c.box("nsdm", PTAP_X[1] + 0.19, YM - 0.40, right + 0.40, YM + 10.20)
    assert right + 0.34 < NWELL[0]

    # substrate tap, a column on the left and a row over the top
    c.box("psdm", PTAP_X[0] - 0.2, YM - 0.40, PTAP_X[1] + 0.19, YM + 10.20)
    c.box("psdm", PTAP_X[0] - 0.2, YM + 10.20, right + 0.40, YM + 11.05)
    c.tap_row(PTAP_X[0], right, YM + 10.45, YM + 10.86, mcons=False)
    tx, lo, hi = c.tap(PTAP_X[0], PTAP_X[1], YM, YM + 10.20)
    c.box("tap", PTAP_X[0], YM + 10.0, PTAP_X[1], YM + 10.6)
    c.strap(tx, lo, hi, vias=False)
    c.li_v(tx, hi - 0.1, YM + 10.655)
    wires.to_track("middle", "vss", tx, lo)

    x = PFET_X0
    for name, w, l, left, gate, right in PFETS:
        x += 0.0 if l >= 1.0 else 0.45
        device = c.mos(x, YM, w, l, pad="bottom", pad_x=pad_left(x, l))
        wires.strap("middle", left, device["left"], device)
        wires.strap("middle", right, device["right"], device)
        wires.gate("middle", gate, device)
        if left == "vdd":
            c.mcon(device["left"], WELL_ROWS[0])
        x += 0.58 + l + GAP
    assert x < CASCODE_X0

    name, w, l, left, gate, right = XBPR
    assert XBPR_X > CASCODE_X0 + len(CASCODE_PLAN) * CASCODE_PITCH
    device = c.mos(XBPR_X, YM, w, l, pad="bottom")
    wires.strap("middle", left, device["left"], device)
    wires.strap("middle", right, device["right"], device)
    wires.gate("middle", gate, device)
    c.mcon(device["left"], WELL_ROWS[0])


def cascode_row(c, wires):
    for n, symbol in enumerate(CASCODE_PLAN):
        x = CASCODE_X0 + n * CASCODE_PITCH
        finger = c.mos(x, YM, 7.5, 0.5, pad="bottom", pad_x=x + 0.30)
        if symbol == "D":
            gx, gy = finger["gate"]
            c.mcon(gx, gy)
            cuts = finger["cuts"]
            c.box("met1", finger["left"] - 0.13, gy - 0.145, finger["left"] + 0.13, cuts[0])
            for side in ("left", "right"):
                wires.strap("middle", "vdd", finger[side], finger)
                c.mcon(finger[side], WELL_ROWS[0])
            continue
        source, gate, drain = CASCODE[symbol]
        wires.strap("drains", source, finger["left"], finger)
        wires.strap("middle", drain, finger["right"], finger)
        wires.gate("middle", gate, finger)


# ----------------------------------------------------------------------------
# mirror row and the well
# ----------------------------------------------------------------------------

def mirror_row(c, wires):
    for n, symbol in enumerate(MIRROR_PLAN):
        x = MIRROR_X0 + n * MIRROR_PITCH
        finger = c.mos(x, YT, 9.0, 6.0, pad="top")
        wires.strap("top", "vdd", finger["left"], finger)
        c.mcon(finger["left"], WELL_ROWS[1])
        if symbol == "D":
            wires.strap("top", "vdd", finger["right"], finger)
            c.mcon(finger["right"], WELL_ROWS[1])
            wires.gate("top", "vdd", finger)
        else:
            wires.strap("drains", MIRROR[symbol], finger["right"], finger)
            wires.gate("top", "line", finger)


def well(c, wires):
    x1, x2, y1, y2 = NWELL
    c.box("nwell", x1, y1, x2, y2)
    c.box("psdm", PSDM_WELL[0], YM - 0.55, PSDM_WELL[1], YT + 9.62)
    for tx1, tx2 in NTAP_X:
        c.box("nsdm", tx1 - 0.2, YM - 0.55, tx2 + 0.2, YT + 9.62)
        for y, channel in ((YM, "middle"), (YT, "top")):
            tx, lo, hi = c.tap(tx1, tx2, y, y + 7.5)
            c.strap(tx, lo, hi, vias=False)
            wires.to_track(channel, "vdd", tx, lo if channel == "middle" else hi)
            c.mcon(tx, WELL_ROWS[0] if channel == "middle" else WELL_ROWS[1])

    # Tap rows under and over the devices, for the 15 um latch-up rule. The
    # vdd straps that cross them take an mcon, the other straps pass over.
    x1, x2 = NTAP_X[0][0], NTAP_X[1][1]
    for y in WELL_ROWS:
        c.box("nsdm", x1 - 0.2, y - 0.33, x2 + 0.2, y + 0.345)
        c.tap_row(x1, x2, y - 0.205, y + 0.205, mcons=False)


# ----------------------------------------------------------------------------
# capacitors over the devices, metal 3 and 4
# ----------------------------------------------------------------------------

def island(c, wires, net, x_plate, x_island):
    """Top plate out on metal 4 to a metal 3 island on the net's track.

    Magic asks 1.34 um between a capacitor and unrelated metal 3, so the
    island stands 1.3 um clear of the bottom plate.
    """
    y = TRACKS["middle"][net]
    c.box("met4", min(x_plate, x_island) - 0.3, y - 0.3, max(x_plate, x_island) + 0.3, y + 0.3)
    c.box("met3", x_island - 0.3, y - 0.3, x_island + 0.3, y + 0.3)
    c.box("via3", x_island - 0.1, y - 0.1, x_island + 0.1, y + 0.1)
    c.via2(x_island, y)
    wires.points.setdefault(("middle", net), []).append(x_island)


def capacitors(c, wires):
    c.mim(*CAP_VCASP)
    c.mim(*CAP_MIR)

    # bottom plates joined between the capacitors, down to the vss track
    vss_y = TRACKS["middle"]["vss"]
    gap = (CAP_VCASP[2] + 0.14, CAP_MIR[0] - 0.14)
    c.box("met3", gap[0], vss_y - 0.4, gap[1], CAP_MIR[3] + 0.14)
    gx = (gap[0] + gap[1]) / 2
    for x in (gx - 0.45, gx + 0.45):
        c.via2(x, vss_y)
    wires.points.setdefault(("middle", "vss"), []).append(gx)

    island(c, wires, "vcasp", CAP_VCASP[0], CAP_VCASP[0] - 0.14 - 1.3 - 0.3)
    island(c, wires, "mir", CAP_MIR[2], CAP_MIR[2] + 0.14 + 1.3 + 0.3)

    # reference capacitor, bottom plate out to the left on a tab
    c.mim(*CAP_REF)
    tab = (CAP_REF[0] - 1.60, CAP_REF[0] - 0.14)
    c.box("met3", tab[0], vss_y - 0.4, tab[1], vss_y + 0.4)
    for x in (tab[0] + 0.35, tab[0] + 1.05):
        c.via2(x, vss_y)
    wires.points[("middle", "vss")].append(tab[0] + 1.05)
    island(c, wires, "vcasp_ref", CAP_REF[2], CAP_REF[2] + 0.14 + 1.3 + 0.3)


# ----------------------------------------------------------------------------
# cascode bias band
# ----------------------------------------------------------------------------

def bias_band(c):
    """Sinks, reference units and the follower, drawn with c.dy at zero"""
    wires = Wiring(c, BAND_TRACKS)
    x = BIAS_X0
    for name, w, l, left, gate, right in BIAS:
        x += 0.0 if l >= 1.0 else 0.45
        device = c.mos(x, YB, w, l, pad="bottom", pad_x=pad_left(x, l))
        wires.strap("band", left, device["left"], device)
        wires.strap("band", right, device["right"], device)
        wires.gate("band", gate, device)
        x += 0.58 + l + GAP
    right = x - GAP
    assert right + 0.4 < BAND_RISERS["vbias"]
    c.box("nsdm", BIAS_X0 - 0.85, YB - 0.60, right + 0.40, YB + 5.125)

    # substrate tap and vss rail along the bottom
    substrate_tap(c, right)
    c.box("met1", BAND_RISERS["vss"] - 0.13, VSS_RAIL[0], right, VSS_RAIL[1])

    # risers up to the raised tracks
    for net, x in BAND_RISERS.items():
        wires.points.setdefault(("band", net), []).append(x)
        y1 = BAND_TRACKS["band"][net]
        channel, track = BAND_JOINS[net]
        if channel == "rail":
            y1, y2 = VSS_RAIL[0] + 0.145, BAND + VSS_RAIL[1]
            c.via(x, BAND_TRACKS["band"][net])
        else:
            y2 = BAND + TRACKS[channel][track]
            c.via(x, y1)
            c.via(x, y2)
        c.box("met1", x - 0.13, y1 - 0.145, x + 0.13, y2 + 0.145)
    wires.tracks()


# ----------------------------------------------------------------------------
# block
# ----------------------------------------------------------------------------

def risers(c):
    for net, x in RISERS.items():
        ys = [TRACKS[channel][net] for channel in TRACKS if net in TRACKS[channel]]
        if net == "vss":
            ys.append(VSS_RAIL[0] + 0.145)
        y1, y2 = min(ys), max(ys)
        c.box("met1", x - 0.13, y1 - 0.145, x + 0.13, y2 + 0.145)
        for y in ys:
            if net != "vss" or y != ys[-1]:
                c.via(x, y)


def labels(c, wires):
    """Ports, and the inner nodes that the margin bench reads"""
    ports = [("bottom", "vbias"), ("follower", "fol"), ("top", "vdd"), ("top", "line"),
             ("middle", "mir"), ("middle", "conv"), ("middle", "park"),
             ("middle", "test_out"), ("middle", "tm"), ("middle", "sel"),
             ("drains", "din"), ("drains", "dcv"), ("drains", "dts"), ("middle", "vcasp")]
    for channel, net in ports:
        y = TRACKS[channel][net]
        x = min(wires.points[(channel, net)]) + 0.4
        c.label("met2", net, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def draw():
    layout, top = new_layout("out_mirror")
    c = Canvas(layout, top)
    c.dy = BAND
    wires = Wiring(c)
    follower_row(c, wires)
    small_fets(c, wires)
    cascode_row(c, wires)
    mirror_row(c, wires)
    well(c, wires)
    capacitors(c, wires)
    for net, (channel, track) in BAND_JOINS.items():
        if channel != "rail":
            wires.points.setdefault((channel, track), []).append(BAND_RISERS[net])
    wires.tracks()
    risers(c)
    labels(c, wires)
    c.dy = 0.0
    bias_band(c)
    return layout


def main():
    save(draw(), "out_mirror")


if __name__ == "__main__":
    sys.exit(main())

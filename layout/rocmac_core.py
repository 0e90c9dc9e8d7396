#!/usr/bin/env python3
# ============================================================================
# rocmac_core.py   Draws the weight column, dummies and clamp
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "rocmac_core.gds"

# ----------------------------------------------------------------------------
# layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
PINS = {"met1": (68, 16), "met2": (69, 16), "met4": (71, 16)}

# ----------------------------------------------------------------------------
# column plan, um
# ----------------------------------------------------------------------------

ROWS = 16
PITCH = 7.0          # one weight cell or one unit slot
SD = 0.29            # source or drain strip, contact included
CUT = 0.17           # licon and mcon
CUT_PITCH = 0.34
PC_GAP = 0.24        # poly contact to diffusion, P+ rule included

# vertical buses on metal 2: (left, right)
VSS_BUS = (0.30, 1.00)
LINK_BUS = (1.45, 1.85)
VBIAS_BUS = (2.60, 2.90)
LIM_BUS = (6.60, 7.10)
RBL_BUS = (7.90, 8.30)
WBLB_BUS = (8.50, 8.80)
WBL_BUS = (9.00, 9.30)
VSS2_BUS = (10.43, 10.73)
VDD_BUS = (12.35, 13.75)

# well stripe and implants across a cell or slot
NWELL_X = (11.30, 14.00)
PTAP_X = (0.40, 0.81)
NTAP_X = (13.00, 13.41)
IMPLANTS = [("psdm", 0.20, 1.10), ("nsdm", 1.10, 11.30), ("psdm", 11.30, 12.84), ("nsdm", 12.84, 14.00)]

# row lines on metal 1: (bottom, top)
WWL_Y = (2.60, 2.86)
RWL_Y = (6.08, 6.37)
Q_Y = (3.83, 4.06)
VSS_BAND_Y = (0.12, 0.43)


def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pins = {name: layout.layer(*pair) for name, pair in PINS.items()}
        self.dy = 0.0

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(snap(x1), snap(y1 + self.dy), snap(x2), snap(y2 + self.dy)))

    def label(self, layer, name, x1, y1, x2, y2):
        pin = self.pins[layer]
        box = db.DBox(snap(x1), snap(y1 + self.dy), snap(x2), snap(y2 + self.dy))
        self.cell.shapes(pin).insert(box)
        self.cell.shapes(pin).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))

    # ------------------------------------------------------------------
    # contacts and vias
    # ------------------------------------------------------------------

    def mcon(self, x, y):
        """mcon centred on (x, y) with its metal 1 pad"""
        h = CUT / 2
        self.box("mcon", x - h, y - h, x + h, y + h)
        self.box("met1", x - h - 0.06, y - h - 0.06, x + h + 0.06, y + h + 0.06)

    def via(self, x, y):
        """via centred on (x, y) with pads on metal 1 and metal 2"""
        h = 0.075
        self.box("via", x - h, y - h, x + h, y + h)
        self.box("met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def stack(self, x, y):
        """li to metal 2 at one point"""
        self.mcon(x, y)
        self.via(x, y)

    def strap(self, x, y1, y2, vias=True):
        """metal 1 strap over a contact column, optional vias up to metal 2"""
        h = CUT / 2
        self.box("met1", x - 0.13, y1 - 0.06, x + 0.13, y2 + 0.06)
        y = y1 + h
        while y + h <= y2 + 1e-6:
            self.box("mcon", x - h, y - h, x + h, y + h)
            y += 0.36
        if vias:
            y = y1 + 0.105
            while y + 0.105 <= y2 + 1e-6:
                self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                y += 0.64

    def poly_contact(self, x, y):
        """licon, li, npc on a poly pad centred on (x, y); the pad is drawn by the caller"""
        h = CUT / 2
        self.box("licon", x - h, y - h, x + h, y + h)
        self.box("li", x - h - 0.08, y - h - 0.03, x + h + 0.08, y + h + 0.03)
        self.box("npc", x - h - 0.1, y - h - 0.1, x + h + 0.1, y + h + 0.1)

    def cuts(self, y1, y2):
        """centres of contacts that fit a strip from y1 to y2 with 0.06 margins"""
        count = max(1, int((y2 - y1 - 0.12 - CUT) / CUT_PITCH + 1e-6) + 1)
        span = count * CUT_PITCH - (CUT_PITCH - CUT)
        start = snap(y1 + (y2 - y1 - span) / 2) + CUT / 2
        return [start + n * CUT_PITCH for n in range(count)]

    # ------------------------------------------------------------------
    # transistor
    # ------------------------------------------------------------------

    def mos(self, x, y, w, l, pad=None, pad_x=None, pad_h=0.33):
        """One gate on a diffusion x..x+2*SD+l, y..y+w, contacted both sides.

        pad: "top" or "bottom" draws a gate contact beyond the diffusion.
        Returns the two contact column centres and the gate contact centre.
        """
        self.box("diff", x, y, x + 2 * SD + l, y + w)
        gate = (x + SD, x + SD + l)
        poly_lo, poly_hi = y - 0.13, y + w + 0.13
        contact = None
        if pad is not None:
            cx = pad_x if pad_x is not None else (gate[0] + gate[1]) / 2
            if pad == "top":
                cy = y + w + PC_GAP + CUT / 2
                poly_hi = cy + CUT / 2 + 0.08
            else:
                cy = y - PC_GAP - CUT / 2
                poly_lo = cy - CUT / 2 - 0.08
            px1, px2 = min(gate[0], cx - CUT / 2 - 0.08), max(gate[1], cx + CUT / 2 + 0.08)
            self.box("poly", px1, cy - pad_h / 2, px2, cy + pad_h / 2)
            self.poly_contact(cx, cy)
            contact = (cx, cy)
        self.box("poly", gate[0], poly_lo, gate[1], poly_hi)
        left = x + 0.06 + CUT / 2
        right = x + SD + l + 0.06 + CUT / 2
        centres = self.cuts(y, y + w)
        for cx in (left, right):
            for cy in centres:
                self.box("licon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
            lo = min(centres[0] - CUT / 2 - 0.08, (y + y + w) / 2 - 0.18)
            hi = max(centres[-1] + CUT / 2 + 0.08, (y + y + w) / 2 + 0.18)
            self.box("li", cx - CUT / 2, lo, cx + CUT / 2, hi)
        return {"left": left, "right": right, "gate": contact, "cuts": centres,
                "li": (min(centres[0] - CUT / 2 - 0.08, (y + y + w) / 2 - 0.18),
                       max(centres[-1] + CUT / 2 + 0.08, (y + y + w) / 2 + 0.18))}

    def li_v(self, x, y1, y2):
        self.box("li", x - CUT / 2, y1, x + CUT / 2, y2)

    def li_h(self, x1, x2, y):
        self.box("li", x1, y - CUT / 2, x2, y + CUT / 2)

    def tap(self, kind, x1, x2, y1, y2):
        """tap column with contacts and li"""
        self.box("tap", x1, y1, x2, y2)
        cx = (x1 + x2) / 2
        centres = self.cuts(y1, y2)
        for cy in centres:
            self.box("licon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
        lo, hi = centres[0] - CUT / 2 - 0.08, centres[-1] + CUT / 2 + 0.08
        self.li_v(cx, lo, hi)
        return cx, lo, hi


# ----------------------------------------------------------------------------
# weight cell and unit slot
# ----------------------------------------------------------------------------

def read_port(c, source_on_vss=True):
    """Read source (5/5) and the place of the read switch, as in every cell"""
    src = c.mos(1.50, 0.90, 5.0, 5.0, pad="top", pad_x=2.10)
    if source_on_vss:
        c.li_h(PTAP_X[0] + 0.12, src["left"] + CUT / 2, 2.15)
    return src


def read_switch(c, src):
    sw = c.mos(7.40, 3.20, 0.42, 0.30, pad="top")
    c.li_h(src["right"] - CUT / 2, sw["left"] + CUT / 2, sw["cuts"][0])
    c.mcon(sw["right"], sw["cuts"][0])
    c.box("met1", sw["right"] - 0.16, 3.20, sw["right"] + 0.16, 3.60)
    c.via(sw["right"], sw["cuts"][0])
    return sw


def frame(c, ntap=True):
    """Implants, substrate tap, well stripe and well tap of one pitch"""
    for layer, x1, x2 in IMPLANTS:
        c.box(layer, x1, 0.0, x2, PITCH)
    c.box("nwell", NWELL_X[0], 0.0, NWELL_X[1], PITCH)
    px, lo, hi = c.tap("p", PTAP_X[0], PTAP_X[1], 0.90, 5.90)
    c.strap(px, lo, 2.34)
    c.strap(px, 3.16, hi)
    if ntap:
        nx, lo, hi = c.tap("n", NTAP_X[0], NTAP_X[1], 0.90, 5.90)
        c.strap(nx, lo, hi)


def weight_cell(c, wwl, rwl):
    """8T cell; wwl and rwl name the row's nets, or vss for a dummy"""
    frame(c)
    src = read_port(c)
    sw = read_switch(c, src)

    # row Q: access, pull-down, pull-up
    ax_q = c.mos(9.00, 1.00, 0.64, 0.15)
    pd_q = c.mos(10.00, 1.00, 0.42, 0.15)
    pu_q = c.mos(11.80, 1.00, 0.42, 0.30)

    # row QB, tops aligned
    ax_qb = c.mos(9.00, 4.20, 0.64, 0.15)
    pd_qb = c.mos(10.00, 4.42, 0.42, 0.15)
    pu_qb = c.mos(11.80, 4.42, 0.42, 0.30)

    # access gates: one poly line through both rows, word line contact between them
    c.box("poly", 9.29, 0.87, 9.44, 4.97)
    c.box("poly", 9.20, 2.60, 9.53, 2.87)
    c.poly_contact(9.365, 2.735)
    c.mcon(9.365, 2.735)

    # cross-coupled gates joined in poly
    c.box("poly", 10.29, 1.40, 10.44, 2.23)
    c.box("poly", 12.09, 1.40, 12.39, 2.23)
    c.box("poly", 10.29, 1.90, 12.39, 2.23)
    c.box("poly", 10.29, 3.60, 10.44, 4.50)
    c.box("poly", 12.09, 3.60, 12.39, 4.50)
    c.box("poly", 10.29, 3.60, 12.39, 3.93)

    # q: li bar under row Q, riser to the gates of row QB and the read switch
    c.li_h(ax_q["right"] - CUT / 2, pu_q["left"] + CUT / 2, 0.585)
    for x in (ax_q["right"], pd_q["left"], pu_q["left"]):
        c.li_v(x, 0.50, 1.20)
    c.li_v(10.935, 0.50, 4.11)
    c.poly_contact(10.935, 3.765)
    c.mcon(10.935, 3.945)
    c.mcon(sw["gate"][0], sw["gate"][1])
    c.box("met1", sw["gate"][0] - 0.145, Q_Y[0], 11.08, Q_Y[1])

    # qb: li bar over row QB, riser to the gates of row Q
    c.li_h(ax_qb["right"] - CUT / 2, pu_qb["left"] + CUT / 2, 5.385)
    for x in (ax_qb["right"], pd_qb["left"], pu_qb["left"]):
        c.li_v(x, 4.60, 5.47)
    c.li_v(11.38, 1.90, 5.47)
    c.poly_contact(11.38, 2.065)

    # bit lines
    c.stack(ax_q["left"], 1.32)
    c.mcon(ax_qb["left"], 4.52)
    c.box("met1", (WBLB_BUS[0] + WBLB_BUS[1]) / 2 - 0.16, 4.375, ax_qb["left"] + 0.145, 4.665)
    c.via((WBLB_BUS[0] + WBLB_BUS[1]) / 2, 4.52)

    # vss of the pull-downs, band over to the substrate tap
    c.stack(pd_q["right"], pd_q["cuts"][0])
    c.stack(pd_qb["right"], pd_qb["cuts"][0])
    vss2 = (VSS2_BUS[0] + VSS2_BUS[1]) / 2
    c.box("met1", PTAP_X[0] + 0.075, VSS_BAND_Y[0], vss2 + 0.16, VSS_BAND_Y[1])
    c.box("met1", PTAP_X[0] + 0.075, VSS_BAND_Y[0], PTAP_X[1] - 0.075, 1.10)
    c.via(vss2, 0.275)

    # vdd of the pull-ups
    c.stack(pu_q["right"], pu_q["cuts"][0])
    c.stack(pu_qb["right"], pu_qb["cuts"][0])

    # word lines
    row_line(c, wwl, WWL_Y, 9.51)
    c.mcon(src["gate"][0], src["gate"][1])
    row_line(c, rwl, RWL_Y, src["gate"][0] + 0.145)


def row_line(c, net, band, x_end):
    if net == "vss":
        vx = (VSS_BUS[0] + VSS_BUS[1]) / 2
        c.box("met1", vx - 0.16, band[0], x_end, band[1])
        c.via(vx, (band[0] + band[1]) / 2)
    else:
        c.box("met1", 0.0, band[0], x_end, band[1])
        c.label("met1", net, 0.0, band[0], 0.26, band[1])


def unit_slot(c, drain, source, switch=False):
    """A clamp unit device drawn as a read source, with its switch if any"""
    frame(c)
    src = read_port(c, source_on_vss=(source == "vss"))
    vb = (VBIAS_BUS[0] + VBIAS_BUS[1]) / 2
    c.mcon(src["gate"][0], src["gate"][1])
    c.box("met1", src["gate"][0] - 0.145, RWL_Y[0], vb + 0.2, RWL_Y[1])
    c.via(vb, (RWL_Y[0] + RWL_Y[1]) / 2)
    if switch:
        sw = read_switch(c, src)
        c.mcon(sw["gate"][0], sw["gate"][1])
        c.box("met1", sw["gate"][0] - 0.145, Q_Y[0], VDD_BUS[0] + 0.32, Q_Y[1])
        c.via(VDD_BUS[0] + 0.16, (Q_Y[0] + Q_Y[1]) / 2)
    link = (LINK_BUS[0] + LINK_BUS[1]) / 2
    if source == "link":
        c.mcon(src["left"], 3.01)
        c.box("met1", src["left"] - 0.145, 2.86, link + 0.16, 3.16)
        c.via(link, 3.01)
    if drain == "link":
        c.mcon(src["right"], 3.01)
        c.box("met1", link - 0.16, 2.86, src["right"] + 0.145, 3.16)
        c.via(link, 3.01)
    if drain == "lim":
        c.strap(src["right"], src["cuts"][0] - CUT / 2, src["cuts"][-1] + CUT / 2)
    return src


# ----------------------------------------------------------------------------
# clamp: cascode, auxiliary amplifier, load, compensation capacitor
# ----------------------------------------------------------------------------

MIM_CAPM = (1.50, 0.50, 17.50, 16.50)
CLAMP_TOP = 32.0


def clamp(c):
    # implants and wells of the device rows
    c.box("psdm", 0.20, 19.30, 1.10, CLAMP_TOP)
    c.box("nsdm", 1.10, 19.30, 11.30, CLAMP_TOP)
    c.box("psdm", 11.30, 19.30, 15.60, CLAMP_TOP)
    c.box("nwell", NWELL_X[0], 21.40, 15.60, CLAMP_TOP)
    c.box("lvtn", 5.00, 19.30, 9.40, 30.80)

    # substrate tap
    px, lo, hi = c.tap("p", PTAP_X[0], PTAP_X[1], 20.00, 30.00)
    c.strap(px, lo, hi)

    # auxiliary amplifier: drain amp, gate rbl, source lim
    aux = c.mos(5.30, 20.00, 10.0, 1.0, pad="top")
    c.strap(aux["right"], aux["cuts"][0] - CUT / 2, aux["cuts"][-1] + CUT / 2)
    c.mcon(aux["gate"][0], aux["gate"][1])
    rbl = (RBL_BUS[0] + RBL_BUS[1]) / 2
    c.box("met1", aux["gate"][0] - 0.145, aux["gate"][1] - 0.145, rbl + 0.16, aux["gate"][1] + 0.145)
    c.via(rbl, aux["gate"][1])

    # cascode: source rbl, gate port, drain mir
    cas = c.mos(7.95, 20.00, 10.0, 0.5, pad="bottom")
    c.strap(cas["left"], cas["cuts"][0] - CUT / 2, cas["cuts"][-1] + CUT / 2)
    c.mcon(cas["gate"][0], cas["gate"][1])
    c.label("met1", "gate", cas["gate"][0] - 0.1, cas["gate"][1] - 0.1, cas["gate"][0] + 0.1, cas["gate"][1] + 0.1)
    c.strap(cas["right"], 24.00, 26.00, vias=False)
    c.label("met1", "mir", cas["right"] - 0.1, 24.8, cas["right"] + 0.1, 25.2)

    # load: source vdd, gate vref_clamp, drain amp
    load = c.mos(12.40, 22.00, 4.0, 2.0, pad="top")
    c.strap(load["left"], load["cuts"][0] - CUT / 2, load["cuts"][-1] + CUT / 2)
    c.mcon(load["gate"][0], load["gate"][1])
    c.label("met1", "vref_clamp", load["gate"][0] - 0.1, load["gate"][1] - 0.1,
            load["gate"][0] + 0.1, load["gate"][1] + 0.1)

    # amp: drains of amplifier and load, capacitor top plate
    amp_y = 19.05
    c.li_v(aux["left"], amp_y - 0.15, aux["li"][0] + 0.1)
    c.li_v(load["right"], amp_y - 0.15, load["li"][0] + 0.1)
    c.mcon(aux["left"], amp_y)
    c.mcon(load["right"], amp_y)
    c.box("met1", aux["left"] - 0.3, amp_y - 0.15, load["right"] + 0.145, amp_y + 0.15)
    c.label("met1", "amp", 9.5, amp_y - 0.1, 9.9, amp_y + 0.1)
    c.via(aux["left"] - 0.14, amp_y)
    c.box("met2", aux["left"] - 0.3, 17.70, aux["left"] + 0.02, amp_y + 0.13)
    mim(c, aux["left"] - 0.14)


def mim(c, amp_x):
    x1, y1, x2, y2 = MIM_CAPM
    c.box("met3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
    c.box("capm", x1, y1, x2, y2)
    c.box("met4", x1 - 0.02, y1 - 0.02, x2 + 0.02, y2 + 0.02)
    y = y1 + 0.3
    while y + 0.2 <= y2 - 0.3 + 1e-6:
        x = x1 + 0.3
        while x + 0.2 <= x2 - 0.3 + 1e-6:
            c.box("via3", x, y, x + 0.2, y + 0.2)
            x += 1.0
        y += 1.0

    # bottom plate to vss
    y = y1 + 0.2
    while y + 0.2 <= y2 - 0.2:
        c.box("via2", 0.55, y, 0.75, y + 0.2)
        y += 0.6
    c.box("met3", VSS_BUS[0], y1 - 0.14, x1, y2 + 0.14)

    # top plate up to amp: met4 over an island of met3, clear of the bottom plate
    iy = y2 + 0.14 + 1.3
    c.box("met4", amp_x - 0.6, y2, amp_x + 0.6, iy + 0.6)
    c.box("met3", amp_x - 0.6, iy, amp_x + 0.6, iy + 0.6)
    c.box("via3", amp_x - 0.1, iy + 0.2, amp_x + 0.1, iy + 0.4)
    c.box("via2", amp_x - 0.1, iy + 0.2, amp_x + 0.1, iy + 0.4)
    c.box("met2", amp_x - 0.16, iy, amp_x + 0.16, iy + 0.6)


# ----------------------------------------------------------------------------
# column
# ----------------------------------------------------------------------------

def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rocmac_core")
    c = Canvas(layout, top)

    # clamp at the foot of the bitline
    c.dy = 0.0
    clamp(c)

    # unit slots: two standing half-units with their switches, four sink-limit units
    plan = [("link", True), ("vss", False), ("link", True), ("vss", False)] + [("vss", False)] * 4
    drains = ["sa", "link", "sb", "link", "lim", "lim", "lim", "lim"]
    slot_base = CLAMP_TOP
    for index, ((source, switch), drain) in enumerate(zip(plan, drains)):
        c.dy = slot_base + (len(plan) - 1 - index) * PITCH
        unit_slot(c, drain if drain in ("link", "lim") else "sw", source, switch)

    # array: bottom dummy, rows 0 to 15, top dummy
    cell_base = slot_base + len(plan) * PITCH
    names = [("vss", "vss")] + [(f"wwl{row}", f"rwl{row}") for row in range(ROWS)] + [("vss", "vss")]
    for index, (wwl, rwl) in enumerate(names):
        c.dy = cell_base + index * PITCH
        weight_cell(c, wwl, rwl)
    top_y = cell_base + len(names) * PITCH

    # buses
    c.dy = 0.0
    buses = [
        ("vss", VSS_BUS, 0.0, top_y),
        ("vdd", VDD_BUS, 21.0, top_y),
        ("rbl", RBL_BUS, 20.0, top_y),
        ("wbl", WBL_BUS, cell_base, top_y),
        ("wblb", WBLB_BUS, cell_base, top_y),
        (None, VSS2_BUS, cell_base, top_y),
        ("vbias", VBIAS_BUS, slot_base, cell_base),
        (None, LIM_BUS, 20.0, slot_base + 4 * PITCH),
    ]
    for net, (x1, x2), y1, y2 in buses:
        c.box("met2", x1, y1, x2, y2)
        if net:
            c.label("met2", net, x1, y2 - 0.5, x2, y2 - 0.1 if net != "vbias" else y2 - 0.2)
    for index in (0, 2):
        y = slot_base + (len(plan) - 1 - index) * PITCH
        c.box("met2", LINK_BUS[0], y - PITCH + 2.86, LINK_BUS[1], y + 3.16)
    return layout


def main():
    layout = draw()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"wrote {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# rocmac_core.py   Draws the weight column, dummies and clamp
# ============================================================================

import sys

from canvas import CUT, Canvas, mid, new_layout, save

# ----------------------------------------------------------------------------
# plan of one pitch, um
# ----------------------------------------------------------------------------

ROWS = 16
PITCH = 7.0

# metal 2 buses, left and right edges
VSS_BUS   = (0.30, 1.00)
LINK_BUS  = (1.45, 1.85)
VBIAS_BUS = (2.60, 2.90)
LIM_BUS   = (6.60, 7.10)
RBL_BUS   = (7.90, 8.30)
WBLB_BUS  = (8.50, 8.80)
WBL_BUS   = (9.00, 9.30)
VSS2_BUS  = (10.43, 10.73)
VDD_BUS   = (12.35, 13.75)

# wells, taps and implants
NWELL_X  = (11.30, 14.00)
PTAP_X   = (0.40, 0.81)
NTAP_X   = (13.00, 13.41)
IMPLANTS = [("psdm", 0.20, 1.10), ("nsdm", 1.10, 11.30), ("psdm", 11.30, 12.84), ("nsdm", 12.84, 14.00)]

# metal 1 lines across a pitch, bottom and top edges
WWL_Y      = (2.60, 2.86)
RWL_Y      = (6.08, 6.37)
Q_Y        = (3.83, 4.06)
VSS_BAND_Y = (0.12, 0.43)

# clamp and capacitor, below the unit slots
CLAMP_TOP = 32.0
MIM_CAPM  = (1.50, 0.50, 17.50, 16.50)


# ----------------------------------------------------------------------------
# one pitch: frame, read port, weight cell, unit slot
# ----------------------------------------------------------------------------

def frame(c):
    for layer, x1, x2 in IMPLANTS:
        c.box(layer, x1, 0.0, x2, PITCH)
    c.box("nwell", NWELL_X[0], 0.0, NWELL_X[1], PITCH)

    # substrate tap, strapped around the word lines
    px, lo, hi = c.tap(PTAP_X[0], PTAP_X[1], 0.90, 5.90)
    c.strap(px, lo, 2.34)
    c.strap(px, 3.16, hi)

    # well tap
    nx, lo, hi = c.tap(NTAP_X[0], NTAP_X[1], 0.90, 5.90)
    c.strap(nx, lo, hi)


def read_source(c, on_vss=True):
    source = c.mos(1.50, 0.90, 5.0, 5.0, pad="top", pad_x=2.10)
    if on_vss:
        c.li_h(PTAP_X[0] + 0.12, source["left"] + CUT / 2, 2.15)
    return source


def read_switch(c, source):
    switch = c.mos(7.40, 3.20, 0.42, 0.30, pad="top")
    c.li_h(source["right"] - CUT / 2, switch["left"] + CUT / 2, switch["cuts"][0])
    c.mcon(switch["right"], switch["cuts"][0])
    c.box("met1", switch["right"] - 0.16, 3.20, switch["right"] + 0.16, 3.60)
    c.via(switch["right"], switch["cuts"][0])
    c.mcon(*switch["gate"])
    return switch


def row_line(c, net, band, x_end):
    """A word line out to the left edge, or onto the vss bus in a dummy"""
    if net == "vss":
        c.box("met1", mid(VSS_BUS) - 0.16, band[0], x_end, band[1])
        c.via(mid(VSS_BUS), mid(band))
    else:
        c.box("met1", 0.0, band[0], x_end, band[1])
        c.label("met1", net, 0.0, band[0], 0.26, band[1])


def weight_cell(c, wwl, rwl):
    frame(c)
    source = read_source(c)
    switch = read_switch(c, source)

    # row Q: access, pull-down, pull-up
    ax_q = c.mos(9.00, 1.00, 0.64, 0.15)
    pd_q = c.mos(10.00, 1.00, 0.42, 0.15)
    pu_q = c.mos(11.80, 1.00, 0.42, 0.30)

    # row QB, tops aligned
    ax_qb = c.mos(9.00, 4.20, 0.64, 0.15)
    pd_qb = c.mos(10.00, 4.42, 0.42, 0.15)
    pu_qb = c.mos(11.80, 4.42, 0.42, 0.30)

    # access gates, one poly line through both rows
    c.box("poly", 9.29, 0.87, 9.44, 4.97)
    c.box("poly", 9.20, 2.60, 9.53, 2.87)
    c.poly_contact(9.365, 2.735)
    c.mcon(9.365, 2.735)

    # cross-coupled gates, joined in poly
    c.box("poly", 10.29, 1.40, 10.44, 2.23)
    c.box("poly", 12.09, 1.40, 12.39, 2.23)
    c.box("poly", 10.29, 1.90, 12.39, 2.23)
    c.box("poly", 10.29, 3.60, 10.44, 4.50)
    c.box("poly", 12.09, 3.60, 12.39, 4.50)
    c.box("poly", 10.29, 3.60, 12.39, 3.93)

    # q: li under row Q, up to the gates of row QB, metal 1 over to the read switch
    c.li_h(ax_q["right"] - CUT / 2, pu_q["left"] + CUT / 2, 0.585)
    for x in (ax_q["right"], pd_q["left"], pu_q["left"]):
        c.li_v(x, 0.50, 1.20)
    c.li_v(10.935, 0.50, 4.11)
    c.poly_contact(10.935, 3.765)
    c.mcon(10.935, 3.945)
    c.box("met1", switch["gate"][0] - 0.145, Q_Y[0], 11.08, Q_Y[1])

    # qb: li over row QB, down to the gates of row Q
    c.li_h(ax_qb["right"] - CUT / 2, pu_qb["left"] + CUT / 2, 5.385)
    for x in (ax_qb["right"], pd_qb["left"], pu_qb["left"]):
        c.li_v(x, 4.60, 5.47)
    c.li_v(11.38, 1.90, 5.47)
    c.poly_contact(11.38, 2.065)

    # write bit lines
    c.stack(ax_q["left"], 1.32)
    c.mcon(ax_qb["left"], 4.52)
    c.box("met1", mid(WBLB_BUS) - 0.16, 4.375, ax_qb["left"] + 0.145, 4.665)
    c.via(mid(WBLB_BUS), 4.52)

    # pull-downs to vss, band back to the substrate tap
    c.stack(pd_q["right"], pd_q["cuts"][0])
    c.stack(pd_qb["right"], pd_qb["cuts"][0])
    c.box("met1", PTAP_X[0] + 0.075, VSS_BAND_Y[0], mid(VSS2_BUS) + 0.16, VSS_BAND_Y[1])
    c.box("met1", PTAP_X[0] + 0.075, VSS_BAND_Y[0], PTAP_X[1] - 0.075, 1.10)
    c.via(mid(VSS2_BUS), mid(VSS_BAND_Y))

    # pull-ups to vdd
    c.stack(pu_q["right"], pu_q["cuts"][0])
    c.stack(pu_qb["right"], pu_qb["cuts"][0])

    # word lines
    row_line(c, wwl, WWL_Y, 9.51)
    c.mcon(*source["gate"])
    row_line(c, rwl, RWL_Y, source["gate"][0] + 0.145)


def unit_slot(c, drain, source_net):
    """A clamp unit device drawn as a read source, gate on vbias.

    The drain goes to a read switch (gate on vdd, drain on rbl), to the link
    bus or to the lim bus. The source goes to vss or to the link bus, which
    joins the two series devices of a standing half-unit.
    """
    frame(c)
    source = read_source(c, on_vss=(source_net == "vss"))

    # gate on vbias
    c.mcon(*source["gate"])
    c.box("met1", source["gate"][0] - 0.145, RWL_Y[0], mid(VBIAS_BUS) + 0.2, RWL_Y[1])
    c.via(mid(VBIAS_BUS), mid(RWL_Y))

    if drain == "switch":
        switch = read_switch(c, source)
        c.box("met1", switch["gate"][0] - 0.145, Q_Y[0], VDD_BUS[0] + 0.32, Q_Y[1])
        c.via(VDD_BUS[0] + 0.16, mid(Q_Y))
    elif drain == "link":
        c.mcon(source["right"], 3.01)
        c.box("met1", mid(LINK_BUS) - 0.16, 2.86, source["right"] + 0.145, 3.16)
        c.via(mid(LINK_BUS), 3.01)
    elif drain == "lim":
        c.strap(source["right"], source["cuts"][0] - CUT / 2, source["cuts"][-1] + CUT / 2)

    if source_net == "link":
        c.mcon(source["left"], 3.01)
        c.box("met1", source["left"] - 0.145, 2.86, mid(LINK_BUS) + 0.16, 3.16)
        c.via(mid(LINK_BUS), 3.01)


# ----------------------------------------------------------------------------
# clamp: cascode, auxiliary amplifier, load, compensation capacitor
# ----------------------------------------------------------------------------

def clamp(c):
    # implants, well and low threshold
    c.box("psdm", 0.20, 19.30, 1.10, CLAMP_TOP)
    c.box("nsdm", 1.10, 19.30, 11.30, CLAMP_TOP)
    c.box("psdm", 11.30, 19.30, 15.60, CLAMP_TOP)
    c.box("nwell", NWELL_X[0], 21.40, 15.60, CLAMP_TOP)
    c.box("lvtn", 5.00, 19.30, 9.40, 30.80)

    # substrate tap
    px, lo, hi = c.tap(PTAP_X[0], PTAP_X[1], 20.00, 30.00)
    c.strap(px, lo, hi)

    # auxiliary amplifier: drain amp, gate rbl, source lim
    aux = c.mos(5.30, 20.00, 10.0, 1.0, pad="top")
    c.strap(aux["right"], aux["cuts"][0] - CUT / 2, aux["cuts"][-1] + CUT / 2)
    c.mcon(*aux["gate"])
    c.box("met1", aux["gate"][0] - 0.145, aux["gate"][1] - 0.145, mid(RBL_BUS) + 0.16, aux["gate"][1] + 0.145)
    c.via(mid(RBL_BUS), aux["gate"][1])

    # cascode: source rbl, drain mir
    cas = c.mos(7.95, 20.00, 10.0, 0.5, pad="bottom")
    c.strap(cas["left"], cas["cuts"][0] - CUT / 2, cas["cuts"][-1] + CUT / 2)
    c.mcon(*cas["gate"])
    x, y = cas["gate"]
    c.label("met1", "gate", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.strap(cas["right"], 24.00, 26.00, vias=False)
    c.label("met1", "mir", cas["right"] - 0.1, 24.8, cas["right"] + 0.1, 25.2)

    # load: source vdd, drain amp
    load = c.mos(12.40, 22.00, 4.0, 2.0, pad="top")
    c.strap(load["left"], load["cuts"][0] - CUT / 2, load["cuts"][-1] + CUT / 2)
    c.mcon(*load["gate"])
    x, y = load["gate"]
    c.label("met1", "vref_clamp", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # amp: both drains and the capacitor's top plate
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
    c.mim(x1, y1, x2, y2)

    # bottom plate to the vss bus
    c.box("met3", VSS_BUS[0], y1 - 0.14, x1, y2 + 0.14)
    y = y1 + 0.2
    while y + 0.2 <= y2 - 0.2:
        c.box("via2", 0.55, y, 0.75, y + 0.2)
        y += 0.6

    # top plate to amp
    iy = c.plate_island(amp_x, y2)
    c.box("met2", amp_x - 0.16, iy, amp_x + 0.16, iy + 0.6)


# ----------------------------------------------------------------------------
# column
# ----------------------------------------------------------------------------

# unit slots from the array down: standing half-units a and b, sink limit
SLOTS = [
    ("switch", "link"), ("link", "vss"),
    ("switch", "link"), ("link", "vss"),
    ("lim", "vss"), ("lim", "vss"), ("lim", "vss"), ("lim", "vss"),
]


def draw():
    layout, top = new_layout("rocmac_core")
    c = Canvas(layout, top)

    # clamp at the foot of the bitline
    clamp(c)

    # unit slots
    slot_base = CLAMP_TOP
    slot_y = [slot_base + (len(SLOTS) - 1 - n) * PITCH for n in range(len(SLOTS))]
    for y, (drain, source) in zip(slot_y, SLOTS):
        c.dy = y
        unit_slot(c, drain, source)

    # array: bottom dummy, rows 0 to 15, top dummy
    cell_base = slot_base + len(SLOTS) * PITCH
    lines = [("vss", "vss")] + [(f"wwl{row}", f"rwl{row}") for row in range(ROWS)] + [("vss", "vss")]
    for index, (wwl, rwl) in enumerate(lines):
        c.dy = cell_base + index * PITCH
        weight_cell(c, wwl, rwl)
    top_y = cell_base + len(lines) * PITCH

    # buses
    c.dy = 0.0
    lim_top = slot_y[SLOTS.index(("lim", "vss"))] + PITCH
    buses = [
        ("vss", VSS_BUS, 0.0, top_y),
        ("vdd", VDD_BUS, 21.0, top_y),
        ("rbl", RBL_BUS, 20.0, top_y),
        ("wbl", WBL_BUS, cell_base, top_y),
        ("wblb", WBLB_BUS, cell_base, top_y),
        (None, VSS2_BUS, cell_base, top_y),
        ("vbias", VBIAS_BUS, slot_base, cell_base),
        (None, LIM_BUS, 20.0, lim_top),
    ]
    for net, (x1, x2), y1, y2 in buses:
        c.box("met2", x1, y1, x2, y2)
        if net:
            c.label("met2", net, x1, y2 - 0.5, x2, y2 - 0.1)
    for n in (0, 2):
        c.box("met2", LINK_BUS[0], slot_y[n + 1] + 2.86, LINK_BUS[1], slot_y[n] + 3.16)
    return layout


def main():
    save(draw(), "rocmac_core")


if __name__ == "__main__":
    sys.exit(main())

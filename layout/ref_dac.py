#!/usr/bin/env python3
# ============================================================================
# ref_dac.py   Draws the reference DAC and its regulated drain
# ============================================================================

import sys

from canvas import CUT, Canvas, new_layout, save

# ----------------------------------------------------------------------------
# plan of the unit array, um
# ----------------------------------------------------------------------------

CELL_W = 8.8
CELL_H = 7.0
COLS   = 11
ROWS   = 7

# The 45 units of the array, one string per row from the bottom. A digit is
# a switched unit of that bit, L a sink-limit unit, H and h the half unit's
# upper and lower device, A a and B b those of the two sink halves.
PLAN = [
    "L4342434L",
    "34L424L43",
    "1HAB0bah1",
    "34L424L43",
    "L4342434L",
]

# unit cell: tap, read source and switch as in the core's read port
PTAP_X   = (0.40, 0.81)
SOURCE_X = 1.50
SWITCH_X = 7.40
SWITCH_Y = 3.20
GATE_PAD = 2.10
IMPLANT  = 1.10

# metal 1 rails across a row, bottom and top edges
VSS_RAIL   = (0.12, 0.43)
VBIAS_RAIL = (6.08, 6.37)

# Tracks across a row, centres. sum runs on metal 3 and the others on metal
# 2, which keeps sum's coupling to the switch gates and to lim small.
SUM_Y  = 3.41
GATE_Y = (4.45, 4.95, 5.45)
LOW_Y  = (1.35, 1.95, 2.55)

# left buses, metal 2
VSS_BUS   = (-1.60, -0.80)
VBIAS_BUS = (-2.80, -2.20)

# right collectors, metal 1, from the array out
COLLECTORS      = ["lim", "on2", "on3", "on4", "on1", "on0", "sum"]
COLLECTOR_X0    = 97.40
COLLECTOR_PITCH = 0.90

# periphery: amplifier, cascode, load, capacitor, input inverters
XP             = 104.0
VDD_BUS_X      = (XP + 11.0, XP + 11.6)
VSS_BUS_X      = (XP + 12.2, XP + 12.8)
INVERTER_Y     = 31.2
INVERTER_PITCH = 3.6

# Inverter row of each bit, from the bottom. This order keeps each output's
# via clear of the row tracks that pass its collector.
INVERTER_ROW = {1: 0, 2: 1, 0: 2, 3: 3, 4: 4}

# metal 3 lines from the collectors into the periphery
LIM_LINE_Y = 14.0
SUM_LINE_Y = 20.325


def collector_x(net):
    return COLLECTOR_X0 + COLLECTOR_PITCH * COLLECTORS.index(net)


# ----------------------------------------------------------------------------
# contacts between the upper metals
# ----------------------------------------------------------------------------

def lift(c, x, y):
    """Metal 1 up to metal 3"""
    c.via(x, y)
    c.via2(x, y)


def line3(c, x1, x2, y):
    c.box("met3", x1 - 0.165, y - 0.165, x2 + 0.165, y + 0.165)


def track(c, x1, x2, y):
    c.box("met2", x1 - 0.16, y - 0.13, x2 + 0.16, y + 0.13)


# ----------------------------------------------------------------------------
# one unit of the array
# ----------------------------------------------------------------------------

def unit(c, ox, kind):
    """Draws one unit at x = ox in the row at c.dy.

    kind is a dict with the switch gate net (or None), the drain net and the
    source net, or None for a dummy. Returns the via points of the row
    tracks as (net, x).
    """
    c.box("psdm", ox, 0.0, ox + IMPLANT, CELL_H)
    c.box("nsdm", ox + IMPLANT, 0.0, ox + CELL_W, CELL_H)

    # substrate tap, strapped down to the vss rail
    px, lo, hi = c.tap(ox + PTAP_X[0], ox + PTAP_X[1], 0.90, 5.90)
    c.strap(px, lo, hi, vias=False)
    c.box("met1", px - 0.13, VSS_RAIL[0], px + 0.13, lo)

    source = c.mos(ox + SOURCE_X, 0.90, 5.0, 5.0, pad="top", pad_x=ox + GATE_PAD)
    to_vss = kind is None or kind["source"] == "vss"
    if to_vss:
        c.li_h(ox + PTAP_X[0] + 0.12, source["left"] + CUT / 2, 2.15)

    # dummy: gate and drain on vss as well
    if kind is None:
        gate_x, gate_y = source["gate"]
        c.li_v(px, hi, gate_y + CUT / 2)
        c.li_h(px - CUT / 2, gate_x, gate_y)
        c.strap(source["right"], source["li"][0], source["li"][1], vias=False)
        c.box("met1", source["right"] - 0.13, VSS_RAIL[0], source["right"] + 0.13, source["li"][0])
        return []

    points = []
    c.mcon(*source["gate"])

    if kind["gate"]:
        switch = c.mos(ox + SWITCH_X, SWITCH_Y, 0.42, 0.30, pad="top")
        c.li_h(source["right"] - CUT / 2, switch["left"] + CUT / 2, switch["cuts"][0])
        c.mcon(switch["right"], switch["cuts"][0])
        c.box("met1", switch["right"] - 0.16, SWITCH_Y, switch["right"] + 0.16, SWITCH_Y + 0.40)
        lift(c, switch["right"], switch["cuts"][0])
        points.append(("sum", switch["right"]))

        # gate stub up to its track
        gx, gy = switch["gate"]
        c.mcon(gx, gy)
        ty = GATE_Y[kind["slot"]]
        c.box("met1", gx - 0.13, gy - 0.145, gx + 0.13, ty + 0.145)
        c.via(gx, ty)
        points.append((kind["gate"], gx))
    else:
        c.strap(source["right"], source["li"][0], source["li"][1], vias=False)
        c.via(source["right"], LOW_Y[kind["low"]])
        points.append((kind["drain"], source["right"]))

    if not to_vss:
        c.strap(source["left"], source["li"][0], source["li"][1], vias=False)
        c.via(source["left"], LOW_Y[kind["low"]])
        points.append((kind["source"], source["left"]))
    return points


def kinds(symbol, middle):
    """Nets of a plan symbol; middle is the row of the half unit and the sink"""
    gate_slot = {"on0": 0, "on1": 1, "vdd": 2} if middle else {"on2": 0, "on3": 1, "on4": 2}
    if symbol.isdigit():
        net = f"on{symbol}"
        return {"gate": net, "slot": gate_slot[net], "drain": "sum", "source": "vss"}
    if symbol == "L":
        return {"gate": None, "drain": "lim", "source": "vss", "low": 1}
    series = {"H": "h2", "A": "ka2", "B": "kb2"}
    low = {"h2": 0, "ka2": 1, "kb2": 2}
    if symbol in series:
        net = series[symbol]
        return {"gate": "vdd", "slot": gate_slot["vdd"], "drain": "sum", "source": net, "low": low[net]}
    net = series[symbol.upper()]
    return {"gate": None, "drain": net, "source": "vss", "low": low[net]}


# ----------------------------------------------------------------------------
# array with its dummy ring, rails and row tracks
# ----------------------------------------------------------------------------

def array(c):
    for row in range(ROWS):
        c.dy = row * CELL_H
        real = 0 < row < ROWS - 1
        plan = PLAN[row - 1] if real else None
        middle = real and "H" in plan

        points = []
        for col in range(COLS):
            inner = real and 0 < col < COLS - 1
            kind = kinds(plan[col - 1], middle) if inner else None
            points += unit(c, col * CELL_W, kind)

        # rails
        right = VSS_BUS_X[1] if row == 0 else COLS * CELL_W
        c.box("met1", VSS_BUS[0], VSS_RAIL[0], right, VSS_RAIL[1])
        c.via(sum(VSS_BUS) / 2, sum(VSS_RAIL) / 2)
        if row == 0:
            c.via(sum(VSS_BUS_X) / 2, sum(VSS_RAIL) / 2)
        if not real:
            continue
        c.box("met1", VBIAS_BUS[0], VBIAS_RAIL[0], (COLS - 1) * CELL_W, VBIAS_RAIL[1])
        c.via(sum(VBIAS_BUS) / 2, sum(VBIAS_RAIL) / 2)

        # tracks, out to the collectors or the vdd bus
        slots = {"sum": SUM_Y}
        for symbol in plan:
            kind = kinds(symbol, middle)
            if kind["gate"]:
                slots[kind["gate"]] = GATE_Y[kind["slot"]]
            if "low" in kind:
                slots[kind["drain"] if kind["gate"] is None else kind["source"]] = LOW_Y[kind["low"]]
        for net, y in slots.items():
            xs = [x for name, x in points if name == net]
            if net == "sum":
                line3(c, min(xs), collector_x(net), y)
                lift(c, collector_x(net), y)
                continue
            if net in COLLECTORS:
                end = collector_x(net)
                c.via(end, y)
            elif net == "vdd":
                end = VDD_BUS_X[1] - 0.16
            else:
                end = max(xs)
            track(c, min(xs), end, y)

    c.dy = 0.0

    # left buses
    c.box("met2", VSS_BUS[0], 0.0, VSS_BUS[1], ROWS * CELL_H)
    c.label("met2", "vss", VSS_BUS[0], 24.0, VSS_BUS[1], 24.4)
    c.box("met2", VBIAS_BUS[0], CELL_H, VBIAS_BUS[1], (ROWS - 1) * CELL_H)
    c.label("met2", "vbias", VBIAS_BUS[0], 24.0, VBIAS_BUS[1], 24.4)


# ----------------------------------------------------------------------------
# regulated drain: auxiliary amplifier, cascode, load, capacitor
# ----------------------------------------------------------------------------

def regulator(c):
    # implants and low threshold
    c.box("nsdm", XP + 0.70, 11.20, XP + 4.70, 22.60)
    c.box("psdm", XP + 4.70, 11.20, XP + 5.90, 22.60)
    c.box("lvtn", XP + 0.70, 11.20, XP + 4.60, 22.60)

    # substrate tap, to the vss bus
    px, lo, hi = c.tap(XP + 5.20, XP + 5.61, 12.00, 22.00)
    c.strap(px, lo, hi, vias=False)
    c.box("met1", px - 0.13, 16.90, VSS_BUS_X[1], 17.20)
    c.via(sum(VSS_BUS_X) / 2, 17.05)

    # auxiliary amplifier: drain amp, gate sum, source lim
    aux = c.mos(XP + 1.00, 13.00, 7.0, 1.0, pad="top")
    c.strap(aux["left"], aux["cuts"][0] - CUT / 2, aux["cuts"][-1] + CUT / 2, vias=False)
    c.strap(aux["right"], aux["cuts"][0] - CUT / 2, aux["cuts"][-1] + CUT / 2, vias=False)
    lift(c, aux["right"], LIM_LINE_Y)
    c.mcon(*aux["gate"])

    # cascode: source sum, drain out, gate below
    cas = c.mos(XP + 3.20, 12.00, 10.0, 0.5, pad="bottom")
    c.strap(cas["left"], cas["cuts"][0] - CUT / 2, cas["cuts"][-1] + CUT / 2, vias=False)
    c.strap(cas["right"], cas["cuts"][0] - CUT / 2, cas["cuts"][-1] + CUT / 2, vias=False)
    c.label("met1", "out", cas["right"] - 0.1, 16.8, cas["right"] + 0.1, 17.2)
    gx, gy = cas["gate"]
    c.mcon(gx, gy)
    c.box("met1", gx - 0.145, gy - 0.145, XP + 5.0, gy + 0.145)
    c.label("met1", "gate", XP + 4.6, gy - 0.1, XP + 4.9, gy + 0.1)

    # sum: amplifier gate to cascode source, then out to its collector
    c.box("met1", aux["gate"][0] - 0.145, SUM_LINE_Y - 0.145, cas["left"] + 0.13, SUM_LINE_Y + 0.145)
    lift(c, cas["left"], SUM_LINE_Y)
    line3(c, collector_x("sum"), cas["left"], SUM_LINE_Y)
    lift(c, collector_x("sum"), SUM_LINE_Y)
    line3(c, collector_x("lim"), aux["right"], LIM_LINE_Y)
    lift(c, collector_x("lim"), LIM_LINE_Y)

    # load in its own well: source vdd, drain amp, gate vref_clamp
    c.box("nwell", XP + 0.60, 23.80, XP + 5.40, 29.40)
    c.box("psdm", XP + 0.60, 23.80, XP + 3.90, 29.40)
    c.box("nsdm", XP + 3.90, 23.80, XP + 5.40, 29.40)
    load = c.mos(XP + 1.00, 24.40, 4.0, 2.0, pad="top")
    nx, nlo, nhi = c.tap(XP + 4.20, XP + 4.61, 24.40, 28.40)
    vdd_y = 3 * CELL_H + GATE_Y[2]
    c.li_h(load["right"] - CUT / 2, nx, vdd_y)
    c.strap(nx, nlo, nhi, vias=False)
    c.via(nx, vdd_y)
    c.strap(load["left"], load["cuts"][0] - CUT / 2, load["cuts"][-1] + CUT / 2, vias=False)
    c.mcon(*load["gate"])
    x, y = load["gate"]
    c.label("met1", "vref_clamp", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # amp: amplifier and load drains, capacitor top plate
    amp_x = aux["left"]
    top = mim(c, amp_x)
    c.box("met1", amp_x - 0.13, top - 0.145, amp_x + 0.13, load["cuts"][-1] + CUT / 2 + 0.06)
    c.label("met1", "amp", amp_x - 0.1, 21.0, amp_x + 0.1, 21.4)


def mim(c, amp_x):
    """8 x 8 um capacitor, bottom plate to the vss bus; returns the amp via's y"""
    x1, y1, x2, y2 = XP + 0.50, 1.00, XP + 8.50, 9.00
    c.mim(x1, y1, x2, y2)

    # bottom plate over to the vss bus
    c.box("met3", x2, y1 - 0.14, VSS_BUS_X[1], y2 + 0.14)
    y = y1 + 0.2
    while y + 0.2 <= y2 - 0.2:
        c.box("via2", sum(VSS_BUS_X) / 2 - 0.1, y, sum(VSS_BUS_X) / 2 + 0.1, y + 0.2)
        y += 0.6

    # top plate to amp
    iy = c.plate_island(amp_x, y2)
    c.box("met2", amp_x - 0.185, iy + 0.155, amp_x + 0.185, iy + 0.445)
    c.via(amp_x, iy + 0.3)
    return iy + 0.3


# ----------------------------------------------------------------------------
# input inverters, two a bit
# ----------------------------------------------------------------------------

def inverter(c, x, y):
    """nfet at y, pfet above it, one gate; drain on the left, input pad on the right"""
    n = c.mos(x, y, 0.42, 0.15)
    p = c.mos(x, y + 1.30, 0.42, 0.15)
    c.box("poly", x + 0.29, y + 0.42, x + 0.44, y + 1.30)
    pad = (x + 0.80, y + 0.86)
    c.box("poly", x + 0.29, pad[1] - 0.165, pad[0] + 0.165, pad[1] + 0.165)
    c.poly_contact(*pad)
    c.li_v(n["left"], n["li"][0], p["li"][1])
    c.li_v(n["right"], y - 0.60, n["li"][1])
    c.li_v(p["right"], p["li"][0], y + 2.34)
    return n["left"], pad


def buffer(c, bit):
    y = INVERTER_Y + INVERTER_PITCH * INVERTER_ROW[bit]
    x = XP + 0.50

    # implants, well and taps
    c.box("psdm", x + 0.20, y - 0.95, x + 3.40, y - 0.15)
    c.box("nsdm", x + 0.20, y - 0.15, x + 3.40, y + 0.86)
    c.box("psdm", x + 0.20, y + 0.86, x + 3.40, y + 1.88)
    c.box("nsdm", x + 0.20, y + 1.88, x + 3.40, y + 2.65)
    c.box("nwell", x + 0.20, y + 1.00, x + 3.40, y + 2.65)
    vss_y = c.tap_row(x + 0.40, x + 3.20, y - 0.71, y - 0.30)
    vdd_y = c.tap_row(x + 0.40, x + 3.20, y + 2.05, y + 2.46)

    # rails out to the buses
    c.box("met1", x + 0.40, vss_y - 0.145, VSS_BUS_X[1], vss_y + 0.145)
    c.via(sum(VSS_BUS_X) / 2, vss_y)
    c.box("met1", x + 0.40, vdd_y - 0.145, VDD_BUS_X[1], vdd_y + 0.145)
    c.via(sum(VDD_BUS_X) / 2, vdd_y)

    # d, db, on
    second_out, second_in = inverter(c, x + 0.60, y)
    first_out, first_in = inverter(c, x + 2.00, y)
    c.li_h(second_in[0], first_out + CUT / 2, second_in[1])
    c.mcon(*first_in)
    c.label("met1", f"d{bit}", first_in[0] - 0.1, first_in[1] - 0.1, first_in[0] + 0.1, first_in[1] + 0.1)
    out_y = second_in[1]
    c.mcon(second_out, out_y)
    lift(c, second_out, out_y)
    net = f"on{bit}"
    line3(c, collector_x(net), second_out, out_y)
    lift(c, collector_x(net), out_y)


# ----------------------------------------------------------------------------
# block
# ----------------------------------------------------------------------------

def collectors(c):
    """Vertical metal 1 from each net's lowest to highest via"""
    spans = {net: [] for net in COLLECTORS}
    for row in range(1, ROWS - 1):
        plan = PLAN[row - 1]
        middle = "H" in plan
        for symbol in plan:
            kind = kinds(symbol, middle)
            base = row * CELL_H
            if kind["gate"] in spans:
                spans[kind["gate"]].append(base + GATE_Y[kind["slot"]])
            if kind["drain"] == "lim":
                spans["lim"].append(base + LOW_Y[kind["low"]])
        spans["sum"].append(row * CELL_H + SUM_Y)
    spans["sum"].append(SUM_LINE_Y)
    spans["lim"].append(LIM_LINE_Y)
    for bit, row in INVERTER_ROW.items():
        spans[f"on{bit}"].append(INVERTER_Y + INVERTER_PITCH * row + 0.86)
    for net, ys in spans.items():
        x = collector_x(net)
        c.box("met1", x - 0.15, min(ys) - 0.145, x + 0.15, max(ys) + 0.145)


def draw():
    layout, top = new_layout("ref_dac")
    c = Canvas(layout, top)
    array(c)
    collectors(c)
    regulator(c)
    for bit in range(5):
        buffer(c, bit)

    # supply buses of the periphery
    top_y = INVERTER_Y + INVERTER_PITCH * 4 + 2.40
    c.box("met2", VSS_BUS_X[0], 0.12, VSS_BUS_X[1], top_y)
    c.box("met2", VDD_BUS_X[0], 3 * CELL_H + GATE_Y[2] - 0.13, VDD_BUS_X[1], top_y)
    c.label("met2", "vdd", VDD_BUS_X[0], top_y - 0.5, VDD_BUS_X[1], top_y - 0.1)
    return layout


def main():
    save(draw(), "ref_dac")


if __name__ == "__main__":
    sys.exit(main())

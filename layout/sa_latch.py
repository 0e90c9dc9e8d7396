#!/usr/bin/env python3
# ============================================================================
# sa_latch.py   Draws the StrongARM latch and its set-reset stage
# ============================================================================

import sys

from canvas import Canvas, new_layout, save
from cur_comp import SPINE_PITCH, Channel, Device, Row, gap, tap

# ----------------------------------------------------------------------------
# one half, from the outer edge in to the axis
# ----------------------------------------------------------------------------

D = Device

PMOS_HALF = [
    tap(),
    D("xsr_bp2", "p", 0.84, 0.15, "qb", "q", "qb_mid"),
    D("xsr_bp1", "p", 0.84, 0.15, "qb_mid", "set", "vdd"),
    D("xpre_dp", "p", 0.42, 0.15, "vdd", "clk_b", "drain_p"),
    D("xbuf_pp", "p", 0.42, 0.15, "set", "latch_p", "vdd"),
    D("xpre_lp", "p", 0.42, 0.15, "vdd", "clk_b", "latch_p"),
    D("xcross_pp", "p", 2, 0.15, "latch_p", "latch_n", "vdd"),
    gap(0.0),
]
PMOS_AXIS = [D("xclk_p", "p", 1, 0.15, "clk_b", "clk", "vdd")]

# The tail is split into two 0.5 um fingers so that the axis falls between
# them, with the clock inverter's nfet on the axis.
NMOS_HALF = [
    tap(),
    D("xsr_bn1", "n", 0.42, 0.15, "vss", "set", "qb"),
    D("xsr_bn2", "n", 0.42, 0.15, "qb", "q", "vss"),
    D("xbuf_pn", "n", 0.42, 0.15, "vss", "latch_p", "set"),
    D("xcross_np", "n", 2, 0.15, "latch_p", "latch_n", "drain_p"),
    D("xin_p", "n", 1, 0.5, "drain_p", "inp", "tail"),
    D("xtail_a", "n", 0.5, 0.15, "tail", "clk_b", "vss"),
    gap(0.0),
]
NMOS_AXIS = [D("xclk_n", "n", 0.5, 0.15, "vss", "clk", "clk_b")]

PAIRS = {"latch_p": "latch_n", "drain_p": "drain_n", "set": "clear", "q": "qb",
         "inp": "inn", "qb_mid": "q_mid"}
PAIRS.update({b: a for a, b in list(PAIRS.items())})


def mirror(device):
    if device.kind in ("tap", "gap"):
        return device
    swap = lambda net: PAIRS.get(net, net)
    return Device(device.name, device.kind, device.w, device.l,
                  swap(device.right), swap(device.gate), swap(device.left))


def whole(half, axis):
    return half + axis + [mirror(device) for device in reversed(half)]


PMOS = whole(PMOS_HALF, PMOS_AXIS)
NMOS = whole(NMOS_HALF, NMOS_AXIS)
LOCAL = {"qb_mid", "q_mid"}

# tracks, bottom up; each pair of mirrored nets on neighbouring tracks
PMOS_NETS = ["clk_b", "drain_p", "drain_n", "latch_p", "latch_n", "set", "clear", "q", "qb",
             "clk", "vdd"]
NMOS_NETS = ["vss", "inp", "inn", "tail", "clk", "q", "qb", "set", "clear", "latch_p", "latch_n",
             "drain_p", "drain_n", "clk_b"]

# spines on the left edge; the right edge carries their mirror images
LEFT_SPINES = ["clk_b", "clk", "drain_p", "latch_p", "set", "qb"]
PORTS = {"inp": "n", "inn": "n", "clk": "n", "q": "n", "qb": "n", "vdd": "p", "vss": "n"}


def width(devices, face, kind):
    layout, top = new_layout("scratch")
    row = Row(Canvas(layout, top), 0.0, 0.0, face, kind, devices)
    return row.x1 - row.x0


def draw():
    layout, top = new_layout("sa_latch")
    c = Canvas(layout, top)

    # rows centred on one axis, back to back
    spine_room = 0.4 + SPINE_PITCH * len(LEFT_SPINES)
    half = max(width(PMOS, "up", "p"), width(NMOS, "down", "n")) / 2
    axis = spine_room + half
    channel_n = Channel(c, 0.0, NMOS_NETS)
    nmos_edge = channel_n.top + 0.65
    nmos = Row(c, axis - width(NMOS, "down", "n") / 2, nmos_edge, "down", "n", NMOS)
    pmos_edge = nmos_edge + nmos.height + 1.6 + max(d.w for d in PMOS if d.kind == "p")
    pmos = Row(c, axis - width(PMOS, "up", "p") / 2, pmos_edge, "up", "p", PMOS)
    channel_p = Channel(c, pmos_edge + 0.65, PMOS_NETS)
    pmos_bottom = pmos_edge - pmos.height
    c.box("nwell", pmos.x0 - 0.2, pmos_bottom - 0.6, pmos.x1 + 0.2, pmos_edge + 0.45)

    # drops
    channels = (channel_n, channel_p)
    channel_n.all_drops = [d for d in nmos.drops if d[0] not in LOCAL]
    channel_p.all_drops = [d for d in pmos.drops if d[0] not in LOCAL]
    for channel in channels:
        for net, x, y, layer in channel.all_drops:
            channel.drop(net, x, y, layer)

    # spines, mirrored about the axis
    spines = []
    for k, net in enumerate(LEFT_SPINES):
        x = spine_room - 0.4 - SPINE_PITCH * k
        spines += [(net, x), (PAIRS.get(net, net), 2 * axis - x)]
    for net, x in spines:
        ys = [ch.y(net) for ch in channels if net in ch.nets]
        c.box("met2", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
        for ch in channels:
            if net in ch.nets:
                c.via(x, ch.y(net))
                ch.points[net].append(x)
    for ch in channels:
        ch.draw()

    # ports
    for net, side in PORTS.items():
        ch = channel_n if side == "n" else channel_p
        xs = sorted(ch.points[net], key=lambda x: abs(x - axis))
        x, ty = xs[0], ch.y(net)
        c.label("met1", net, x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
    return layout


def main():
    save(draw(), "sa_latch")


if __name__ == "__main__":
    sys.exit(main())

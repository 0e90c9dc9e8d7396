#!/usr/bin/env python3
# ============================================================================
# park_sink.py   Draws the diode-connected sink of the parked currents
# ============================================================================

import sys

from canvas import CUT, SD, Canvas, new_layout, save

# ----------------------------------------------------------------------------
# plan, um
# ----------------------------------------------------------------------------

# two 10/1 fingers in one orientation, source on the left
FINGERS = (1.50, 3.70)
Y0      = 2.00
W       = 10.0
L       = 1.0
PTAP_X  = (0.40, 0.81)

# metal 2 tracks, centres
VSS_Y  = 0.80
PARK_Y = 13.20
VDD_Y  = 14.00
RIGHT  = 5.80


def to_track(c, x, y_end, y):
    c.box("met1", x - 0.13, min(y, y_end) - 0.145, x + 0.13, max(y, y_end) + 0.145)
    c.via(x, y)


def draw():
    layout, top = new_layout("park_sink")
    c = Canvas(layout, top)

    # implants
    c.box("psdm", 0.20, Y0 - 0.40, 1.10, Y0 + W + 0.40)
    # nsdm reaches 0.125 past the right finger's diffusion (nsd.5a)
    c.box("nsdm", 1.10, Y0 - 0.40, FINGERS[-1] + 2 * SD + L + 0.125, Y0 + W + 0.40)

    # substrate tap
    tx, lo, hi = c.tap(PTAP_X[0], PTAP_X[1], Y0, Y0 + W)
    c.strap(tx, lo, hi, vias=False)
    to_track(c, tx, lo, VSS_Y)

    # diode fingers: source vss, drain and gate on park
    for x in FINGERS:
        finger = c.mos(x, Y0, W, L, pad="top")
        cuts = finger["cuts"]
        for side, y in (("left", VSS_Y), ("right", PARK_Y)):
            c.strap(finger[side], cuts[0] - CUT / 2, cuts[-1] + CUT / 2, vias=False)
            to_track(c, finger[side], cuts[0] if y < Y0 else cuts[-1], y)
        gx, gy = finger["gate"]
        c.mcon(gx, gy)
        to_track(c, gx, gy, PARK_Y)

    # tracks and ports; vdd is a port of the schematic with nothing on it
    for net, y in (("vss", VSS_Y), ("park", PARK_Y), ("vdd", VDD_Y)):
        c.box("met2", 0.20, y - 0.14, RIGHT - 0.20, y + 0.14)
        c.label("met2", net, 0.30, y - 0.1, 0.50, y + 0.1)
    return layout


def main():
    save(draw(), "park_sink")


if __name__ == "__main__":
    sys.exit(main())

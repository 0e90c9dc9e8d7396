#!/usr/bin/env python3
# ============================================================================
# canvas.py   Layers and drawing primitives of the block scripts
# ============================================================================

from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

# ----------------------------------------------------------------------------
# layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "nsdm":  (93, 44), "psdm": (94, 20),
    "lvtn":  (125, 44), "li":   (67, 20), "mcon":  (67, 44), "met1": (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3": (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44),
}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# ----------------------------------------------------------------------------
# rules used by the primitives, um
# ----------------------------------------------------------------------------

SD = 0.29
CUT = 0.17
CUT_PITCH = 0.34
PC_GAP = 0.24        # poly contact to diffusion, from the 0.235 um rule to P+


def mid(pair):
    return (pair[0] + pair[1]) / 2


def snap(value):
    return round(value * 200) / 200


# ----------------------------------------------------------------------------
# drawing primitives
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pins = {name: layout.layer(*pair) for name, pair in PINS.items()}
        self.dy = 0.0

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layers[layer]).insert(
            db.DBox(snap(x1), snap(y1 + self.dy), snap(x2), snap(y2 + self.dy)))

    def label(self, layer, name, x1, y1, x2, y2):
        box = db.DBox(snap(x1), snap(y1 + self.dy), snap(x2), snap(y2 + self.dy))
        self.cell.shapes(self.pins[layer]).insert(box)
        self.cell.shapes(self.pins[layer]).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))

    # contacts and vias

    def mcon(self, x, y):
        h = CUT / 2
        self.box("mcon", x - h, y - h, x + h, y + h)
        self.box("met1", x - h - 0.06, y - h - 0.06, x + h + 0.06, y + h + 0.06)

    def via(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.145, x + 0.185, y + 0.145)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def stack(self, x, y):
        self.mcon(x, y)
        self.via(x, y)

    def strap(self, x, y1, y2, vias=True):
        """Metal 1 over a li column from y1 to y2, with mcons and optional vias"""
        h = CUT / 2
        self.box("met1", x - 0.13, y1 - 0.06, x + 0.13, y2 + 0.06)
        y = y1 + h
        while y + h <= y2 + 1e-6:
            self.box("mcon", x - h, y - h, x + h, y + h)
            y += 0.36
        if vias:
            # Start 0.105 in, so that the strap's end encloses the via by 0.09 (via.5a).
            y = y1 + 0.105
            while y + 0.105 <= y2 + 1e-6:
                self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                y += 0.64

    def poly_contact(self, x, y):
        h = CUT / 2
        self.box("licon", x - h, y - h, x + h, y + h)
        self.box("li", x - h - 0.08, y - h - 0.03, x + h + 0.08, y + h + 0.03)
        self.box("npc", x - h - 0.1, y - h - 0.1, x + h + 0.1, y + h + 0.1)

    def cuts(self, y1, y2):
        count = max(1, int((y2 - y1 - 0.12 - CUT) / CUT_PITCH + 1e-6) + 1)
        span = count * CUT_PITCH - (CUT_PITCH - CUT)
        start = snap(y1 + (y2 - y1 - span) / 2) + CUT / 2
        return [start + n * CUT_PITCH for n in range(count)]

    def li_v(self, x, y1, y2):
        self.box("li", x - CUT / 2, y1, x + CUT / 2, y2)

    def li_h(self, x1, x2, y):
        self.box("li", x1, y - CUT / 2, x2, y + CUT / 2)

    # devices

    def mos(self, x, y, w, l, pad=None, pad_x=None):
        """One gate across a diffusion from (x, y), contacted on both sides.

        pad is "top" or "bottom" for a gate contact beyond the diffusion.
        Returns the centres of the contact columns and of the gate contact.
        """
        self.box("diff", x, y, x + 2 * SD + l, y + w)
        gate = (x + SD, x + SD + l)
        poly = [y - 0.13, y + w + 0.13]
        contact = None
        if pad:
            cx = mid(gate) if pad_x is None else pad_x
            if pad == "top":
                cy = y + w + PC_GAP + CUT / 2
                poly[1] = cy + CUT / 2 + 0.08
            else:
                cy = y - PC_GAP - CUT / 2
                poly[0] = cy - CUT / 2 - 0.08
            self.box("poly", min(gate[0], cx - CUT / 2 - 0.08), cy - 0.165,
                     max(gate[1], cx + CUT / 2 + 0.08), cy + 0.165)
            self.poly_contact(cx, cy)
            contact = (cx, cy)
        self.box("poly", gate[0], poly[0], gate[1], poly[1])

        centres = self.cuts(y, y + w)
        li = (min(centres[0] - CUT / 2 - 0.08, y + w / 2 - 0.18),
              max(centres[-1] + CUT / 2 + 0.08, y + w / 2 + 0.18))
        left = x + 0.06 + CUT / 2
        right = gate[1] + 0.06 + CUT / 2
        for cx in (left, right):
            for cy in centres:
                self.box("licon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
            self.li_v(cx, *li)
        return {"left": left, "right": right, "gate": contact, "cuts": centres, "li": li}

    def tap(self, x1, x2, y1, y2):
        """Contacted tap column; the implant is the caller's"""
        self.box("tap", x1, y1, x2, y2)
        cx = (x1 + x2) / 2
        centres = self.cuts(y1, y2)
        for cy in centres:
            self.box("licon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
        lo, hi = centres[0] - CUT / 2 - 0.08, centres[-1] + CUT / 2 + 0.08
        self.li_v(cx, lo, hi)
        return cx, lo, hi

    def tap_row(self, x1, x2, y1, y2, mcons=True):
        """Horizontal tap with li, and mcons on every other licon unless a strap crosses it"""
        self.box("tap", x1, y1, x2, y2)
        cy = (y1 + y2) / 2
        centres = self.cuts(x1, x2)
        for cx in centres:
            self.box("licon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
        if mcons:
            for cx in centres[::2]:
                self.box("mcon", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
        self.li_h(centres[0] - CUT / 2 - 0.08, centres[-1] + CUT / 2 + 0.08, cy)
        return cy

    def plate_island(self, x, plate_top):
        """A MIM's top plate up on metal 4 to a metal 3 island; returns the island's foot.

        Magic asks 1.34 um between a MIM capacitor and unrelated metal 3, so
        the island stands 1.3 um above the bottom plate's edge.
        """
        iy = plate_top + 0.14 + 1.3
        self.box("met4", x - 0.6, plate_top, x + 0.6, iy + 0.6)
        self.box("met3", x - 0.6, iy, x + 0.6, iy + 0.6)
        self.box("via3", x - 0.1, iy + 0.2, x + 0.1, iy + 0.4)
        self.box("via2", x - 0.1, iy + 0.2, x + 0.1, iy + 0.4)
        return iy

    def mim(self, x1, y1, x2, y2):
        """MIM capacitor: capm over a metal 3 bottom plate, metal 4 top plate on via3"""
        self.box("met3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
        self.box("capm", x1, y1, x2, y2)
        self.box("met4", x1 - 0.02, y1 - 0.02, x2 + 0.02, y2 + 0.02)
        y = y1 + 0.3
        while y + 0.2 <= y2 - 0.3 + 1e-6:
            x = x1 + 0.3
            while x + 0.2 <= x2 - 0.3 + 1e-6:
                self.box("via3", x, y, x + 0.2, y + 0.2)
                x += 1.0
            y += 1.0


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def save(layout, name):
    """Writes build/layout/NAME.gds and says so"""
    gds = BUILD / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    print(f"wrote {gds.relative_to(ROOT)}")

#!/usr/bin/env python3
# ============================================================================
# picture.py   Renders a picture of a drawn block from its GDS
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main(block, png=None, size=1800):
    gds = ROOT / "build" / "layout" / f"{block}.gds"
    png = Path(png or ROOT / "doc" / f"{block}.png").resolve()
    if not gds.is_file():
        sys.exit(f"picture: no layout at {gds.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()

    # The frame follows the block's shape, its longer side at size pixels.
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    scale = size / max(box.width(), box.height())
    view.zoom_box(box)
    view.save_image(str(png), int(box.width() * scale) + 1, int(box.height() * scale) + 1)
    print(f"wrote {os.path.relpath(png, ROOT)}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("block", help="cell name, drawn into build/layout/BLOCK.gds")
    parser.add_argument("png", nargs="?", help="default doc/BLOCK.png")
    parser.add_argument("--size", type=int, default=1800, help="pixels along the longer side")
    arguments = parser.parse_args()
    sys.exit(main(arguments.block, arguments.png, arguments.size))

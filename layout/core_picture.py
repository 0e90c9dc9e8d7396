#!/usr/bin/env python3
# ============================================================================
# core_picture.py   Renders a picture of the core from its GDS
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "rocmac_core.gds"
PNG = ROOT / "doc" / "rocmac_core.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main(png=PNG, height=1800):
    png = Path(png).resolve()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LYP))
    view.max_hier()

    # The column is some twelve times taller than wide, so the frame is too.
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    width = int(height * box.width() / box.height()) + 1
    view.zoom_box(box)
    view.save_image(str(png), width, height)
    print(f"wrote {os.path.relpath(png, ROOT)}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("png", nargs="?", default=PNG)
    parser.add_argument("--height", type=int, default=1800, help="pixels")
    arguments = parser.parse_args()
    sys.exit(main(arguments.png, arguments.height))

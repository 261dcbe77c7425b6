#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py    picture of the drawn macro for the datasheet
# ----------------------------------------------------------------------------
"""Render build/layout/elkhorn_macro.gds (make layout) with the kit's layer
properties to doc/layout.png. Needs the klayout module ($PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "elkhorn_macro.gds"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
OUTPUT = ROOT / "doc" / "layout.png"


def main():
    if not GDS.exists():
        print(f"error: {GDS} is missing: run make layout", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(OUTPUT), 700, 560)
    print(f"plot_layout: wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

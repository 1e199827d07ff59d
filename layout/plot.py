#!/usr/bin/env python3
# ==========================================================================
# plot.py               picture of the drawn amplifier leaves
# ==========================================================================
"""Renders build/layout/*.gds to build/layout/amplifier_layout.png; doc/plots.py frames it for doc/."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["amp_core", "boost_bias", "cmfb"]
GAP_UM = 10.0
PIXELS_PER_UM = 6


def main():
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    layout = db.Layout()
    top = layout.create_cell("amplifier_leaves")
    x = 0.0
    for name in CELLS:
        gds = ROOT / "build" / "layout" / f"{name}.gds"
        if not gds.exists():
            raise FileNotFoundError(f"{gds} is missing: run make layout")
        part = db.Layout()
        part.read(str(gds))
        source = part.cell(name)
        if source is None:
            raise ValueError(f"{gds} has no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("amplifier_leaves")
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = int(box.width() * PIXELS_PER_UM)
    height = int(box.height() * PIXELS_PER_UM)
    output = ROOT / "build" / "layout" / "amplifier_layout.png"
    view.save_image(str(output), width, height)
    print(f"wrote {output} ({width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

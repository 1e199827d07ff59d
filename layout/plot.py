#!/usr/bin/env python3
# ==========================================================================
# plot.py               pictures of the drawn leaves and the floorplan
# ==========================================================================
"""Renders build/layout/*.gds to build/layout/leaves_layout.png and floorplan_layout.png; doc/plots.py frames them."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
ROWS = [["amp_core", "boost_bias", "cmfb", "mdac_array"],
        ["comparator", "ladder", "delay_cell", "phase_detector", "bootswitch", "tgate"]]
GAP_UM = 10.0
PIXELS_PER_UM = 4
FLOORPLAN_PIXELS_PER_UM = 2


def read_cell(layout, name):
    """Copy the top cell NAME of build/layout/NAME.gds into layout."""
    gds = BUILD / f"{name}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is missing: run make layout")
    part = db.Layout()
    part.read(str(gds))
    source = part.cell(name)
    if source is None:
        raise ValueError(f"{gds} has no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(source)
    return target


def render(layout, top, output, pixels_per_um):
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(top.name)
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = int(box.width() * pixels_per_um)
    height = int(box.height() * pixels_per_um)
    view.save_image(str(output), width, height)
    print(f"wrote {output} ({width} x {height})")


def leaves():
    """Every drawn leaf, two rows, the tallest at the top."""
    layout = db.Layout()
    top = layout.create_cell("drawn_leaves")
    y = 0.0
    for row in ROWS:
        cells = [read_cell(layout, name) for name in row]
        height = max(cell.dbbox().height() for cell in cells)
        x = 0.0
        for cell in cells:
            box = cell.dbbox()
            shift = db.DCplxTrans(1.0, 0, False, x - box.left, y - height - box.bottom)
            top.insert(db.DCellInstArray(cell.cell_index(), shift))
            x += box.width() + GAP_UM
        y -= height + GAP_UM
    render(layout, top, BUILD / "leaves_layout.png", PIXELS_PER_UM)


def floorplan():
    layout = db.Layout()
    gds = BUILD / "floorplan.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is missing: run make layout")
    layout.read(str(gds))
    top = layout.cell("floorplan")
    if top is None:
        raise ValueError(f"{gds} has no cell floorplan")
    render(layout, top, BUILD / "floorplan_layout.png", FLOORPLAN_PIXELS_PER_UM)


def main():
    leaves()
    floorplan()
    return 0


if __name__ == "__main__":
    sys.exit(main())

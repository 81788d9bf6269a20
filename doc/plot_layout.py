#!/usr/bin/env python3
"""Render the four drawn leaves of the core side by side into doc/core_layout.png.

Run with the kit's KLayout Python after `make layout`:
    $PYTHON_EXE doc/plot_layout.py
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("coqlo_rdac", "coqlo_ota", "coqlo_comp", "coqlo_mirror")
GAP_UM = 10.0


def main():
    root = Path(__file__).resolve().parent.parent
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    # one layout holding each drawn cell, placed in a row
    layout = db.Layout()
    top = layout.create_cell("coqlo_core")
    x = 0.0
    for name in CELLS:
        gds = root / "build/layout" / f"{name}.gds"
        if not gds.is_file():
            sys.exit(f"plot_layout: no {gds}; run make layout first")
        part = db.Layout()
        part.read(str(gds))
        cell = part.cell(name)
        if cell is None:
            sys.exit(f"plot_layout: {gds} holds no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.load_layer_props(str(layers))
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "coqlo_core"
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(str(root / "doc/core_layout.png"), 1400, 420)


if __name__ == "__main__":
    main()

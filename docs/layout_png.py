#!/usr/bin/env python3
"""Draws the PNG views of the drawn column in docs/ from its GDS (make layout-png).

  docs/bp_column.png     the whole of bp_column: 16 cells (rows 0 to 15, bottom to top) over
                         the periphery (bp_srcctl, bp_rsense, bp_wdrv), every layer
  docs/bp_cell_pair.png  rows 0 and 1, the mirrored pair about their shared VDD rail

Reads build/gds/bp_column.gds (make layout) with the kit's KLayout layer colours. Runs
under a Python that has the klayout module ($PYTHON_EXE on this kind of machine).
Usage: $PYTHON_EXE docs/layout_png.py
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/bp_column.gds"
VIEWS = [
    # file, box in um (None: the whole cell), width and height in pixels
    ("docs/bp_column.png", None, 260, 1400),
    ("docs/bp_cell_pair.png", (-0.3, -0.3, 7.5, 6.5), 700, 610),
]


def main():
    if not os.path.exists(GDS):
        print(f"layout_png: {GDS} is missing (make layout)")
        return 1
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.active_cellview().layout()
    view.active_cellview().cell = layout.cell("bp_column")
    view.max_hier()
    for png, box, w, h in VIEWS:
        if box is None:
            view.zoom_fit()
        else:
            view.zoom_box(db.DBox(*box))
        view.save_image(png, w, h)
        print(f"layout_png: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

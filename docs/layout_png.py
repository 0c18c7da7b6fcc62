#!/usr/bin/env python3
"""PNG views of the drawn cells in docs/ from their GDS (make layout, then make layout-png),
in the kit's KLayout layer colours; run under a Python with the klayout module ($PYTHON_EXE).

  docs/bp_column.png      bp_column: 16 cells over the periphery, every layer
  docs/bp_cell_pair.png   rows 0 and 1, mirrored about their shared VDD rail
  docs/bp_core.png        bp_core: write strip, 16 columns, read strip
  docs/bp_strip_rows.png  the write strip's rows 0 to 3 beside column 0: bus, bp_wldrv, gap
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

VIEWS = [
    # cell, file, box in um (None: the whole cell), width and height in pixels
    ("bp_column", "docs/bp_column.png", None, 260, 1400),
    ("bp_column", "docs/bp_cell_pair.png", (-0.3, -0.3, 7.5, 6.5), 700, 610),
    ("bp_core", "docs/bp_core.png", None, 1200, 520),
    ("bp_core", "docs/bp_strip_rows.png", (-17.0, -0.5, 7.5, 12.8), 900, 490),
]


def main():
    for cell in sorted({v[0] for v in VIEWS}):
        gds = f"build/gds/{cell}.gds"
        if not os.path.exists(gds):
            print(f"layout_png: {gds} is missing (make layout)")
            return 1
        view = lay.LayoutView()
        view.load_layout(gds, True)
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        layout = view.active_cellview().layout()
        view.active_cellview().cell = layout.cell(cell)
        view.max_hier()
        view.set_config("text-visible", "false" if cell == "bp_core" else "true")
        for c, png, box, w, h in VIEWS:
            if c != cell:
                continue
            if box is None:
                view.zoom_fit()
            else:
                view.zoom_box(db.DBox(*box))
            view.save_image(png, w, h)
            print(f"layout_png: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Draws a GDS cell as a PNG with the kit's layer colours.

usage: $PYTHON_EXE tools/layout_png.py LAYOUT.gds CELL OUT.png [WIDTH_PIXELS]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers only: no labels, pins or fill
SHOWN = {1: "Activ", 5: "GatPoly", 6: "Cont", 8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
         126: "TopMetal1", 36: "MIM", 31: "NWell"}


def main(gds, cell, png, width=1200):
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(cell):
        sys.exit(f"{gds} has no cell {cell}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for node in view.each_layer():
        node.visible = node.source_layer in SHOWN and node.source_datatype == 0
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    main(*sys.argv[1:4], *(int(value) for value in sys.argv[4:5]))

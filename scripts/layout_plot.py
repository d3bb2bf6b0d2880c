# ==============================================================================
# layout_plot.py  picture of the drawn ring from its GDS
# ==============================================================================
"""Render a GDS to a small PNG with the kit's layer colours.

usage: python3 scripts/layout_plot.py LAYOUT.gds OUTPUT.png [CELL]
"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200   # pixels
HEIGHT = 600


def layer_properties():
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not path.is_file():
        raise SystemExit(f"layout_plot: no layer properties at {path}")
    return str(path)


def render(gds, png, cell=None):
    if not pathlib.Path(gds).is_file():
        raise SystemExit(f"layout_plot: {gds} does not exist; build the layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise SystemExit(f"layout_plot: {gds} has no cell {cell}")
        view.select_cell(top.cell_index(), index)
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    view.save_image_with_options(str(png), WIDTH, int(WIDTH * box.height() / box.width()) if box.width() else HEIGHT,
                                 0, 0, 0, db.DBox(), False)
    return box


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    box = render(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else None)
    print(f"{sys.argv[2]}: {box.width():.2f} x {box.height():.2f} um")

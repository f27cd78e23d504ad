import os
import sys

import klayout.db as db
import klayout.lay as lay

from .layers import read_gds

ROW_PITCH = 3600        # nm between the cells stacked in a picture
WIDTH_PX = 2400


class RenderError(ValueError):
    """A cell that cannot be drawn into a picture."""


def kit_layer_properties():
    """The kit's KLayout layer properties under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RenderError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(path):
        raise RenderError(f"no layer properties at {path}")
    return path


def stack(cells):
    """A layout holding each (GDS, cell name) of CELLS one above the next, with their own layers."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("render")
    for row, (path, name) in enumerate(cells):
        source = read_gds(path, RenderError)
        if source.cell(name) is None:
            raise RenderError(f"{path}: no cell {name}")
        copy = layout.create_cell(name)
        copy.copy_tree(source.cell(name))
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(0, -row * ROW_PITCH)))
    return layout


def render(out, cells):
    """A PNG at OUT of CELLS, each a (GDS, cell name), drawn with the kit's layer colours at one scale."""
    layout = stack(cells)
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("render")
    view.load_layer_props(kit_layer_properties())
    view.max_hier()
    view.zoom_fit()
    box = layout.cell("render").bbox()
    view.save_image(out, WIDTH_PX, max(1, round(WIDTH_PX * box.height() / box.width())))


if __name__ == "__main__":
    if len(sys.argv) < 3 or any(":" not in arg for arg in sys.argv[2:]):
        sys.exit("usage: python -m furl.render OUT.png GDS:CELL [GDS:CELL ...]")
    try:
        render(sys.argv[1], [tuple(arg.rsplit(":", 1)) for arg in sys.argv[2:]])
    except RenderError as e:
        sys.exit(str(e))

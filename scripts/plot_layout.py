import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def snapshot(gds, cell, window, path, width, hidden=()):
    """A PNG of one cell of the GDS, over a window in um, with the kit's layer colours."""
    left, bottom, right, top = window
    height = round(width * (top - bottom) / (right - left))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if (properties.source_layer, properties.source_datatype) in hidden:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()
    layout = view.cellview(0).layout()
    index = layout.cell(cell)
    if index is None:
        sys.exit(f"{gds} has no cell {cell}")
    view.active_cellview().cell = index
    view.max_hier()
    view.zoom_box(db.DBox(*window))
    view.save_image(str(path), width, height)


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "array.gds"
    if not gds.exists():
        sys.exit(f"{gds} is missing: run make layout")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("bitcell").dbbox()
    margin = 0.3

    # BITCELL
    # The wordline and supply rails on metal 2 are left out, as they would hide the devices
    snapshot(gds, "bitcell", (cell.left - margin, cell.bottom - margin, cell.right + margin, cell.top + margin),
             ROOT / "doc" / "bitcell.png", 640, hidden={(69, 20), (68, 44)})

    # ARRAY CORNER
    # Two columns and four rows at the lower left, with the tap row, the spines and the port ends
    corner = layout.cell("bitcell").dbbox()
    snapshot(gds, "array", (-3.2, -1.8, 2 * corner.width() + 0.5, 4 * corner.height() + 0.3),
             ROOT / "doc" / "array_corner.png", 760)


if __name__ == "__main__":
    main()

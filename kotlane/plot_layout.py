import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600              # image size, pixels
HEIGHT = 500
HIDDEN = ("areaid", "boundary", "text", "label", "pin")


def draw(gds, png, cell_name):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise SystemExit(f"plot_layout: no such GDS: {gds}")
    colours = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not colours.is_file():
        raise SystemExit(f"plot_layout: kit layer properties not found: {colours}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.cellview(0).layout()
    top = layout.cell(cell_name)
    if top is None:
        raise SystemExit(f"plot_layout: {gds} has no cell {cell_name}")
    view.select_cell(top.cell_index(), 0)
    view.load_layer_props(str(colours))

    # Markers and labels hide the devices at this scale
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if any(word in node.name.lower() for word in HIDDEN):
            node.visible = False
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_layout.py GDS PNG CELL")
    draw(*sys.argv[1:])

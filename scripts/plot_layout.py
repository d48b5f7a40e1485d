#!/usr/bin/env python3
"""Render the drawn array and a patch of bitcells to PNG for the datasheet."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# the fill exclusion layers all cover the same box, so one is drawn as a plain outline and the rest
# are hidden
OUTLINE_LAYER = "NoMetFiller.drawing"


def outline_fill_exclusion(view):
    found = False
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.name == OUTLINE_LAYER:
            node.frame_color = 0x000000
            node.dither_pattern = 1
            node.line_style = 0
            node.width = 2
            found = True
        elif node.name.endswith(".nofill"):
            node.visible = False
        layers.next()
    if not found:
        raise SystemExit(f"no layer {OUTLINE_LAYER} in {PROPERTIES}")


def render(gds, target, window_um, pixels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(PROPERTIES))
    outline_fill_exclusion(view)
    view.max_hier()
    view.zoom_box(window_um)
    width, height = pixels
    view.save_image(str(target), width, height)


def main():
    gds = Path(sys.argv[1])
    folder = Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.read(str(gds))
    whole = layout.top_cell().dbbox()
    render(gds, folder / "layout_array.png", whole.enlarged(1.0, 1.0), (600, 600))

    # two by two real cells from the lower left corner of the real array
    width, height = 2.45, 2.15
    corner = db.DBox(width, height, 3 * width, 3 * height)
    render(gds, folder / "layout_bitcell.png", corner.enlarged(0.2, 0.2), (600, 525))


if __name__ == "__main__":
    main()

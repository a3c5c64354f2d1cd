"""Picture of a drawn cell: python layout/plot.py GDS CELL PNG [WIDTH_PIXELS]."""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Layers shown: devices and Metal1 to Metal4, and of the capacitors only their MIM layer, whose plates
# would hide the circuits below them. Text, marker and recognition layers of the kit's cells are left out.
SHOWN = {(1, 0), (5, 0), (31, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (36, 0)}


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__, file=sys.stderr)
        return 2
    path, name, picture = argv[1:4]
    width = int(argv[4]) if len(argv) == 5 else 1000
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(path, True)
    view.load_layer_props(PROPERTIES)
    cellview = view.cellview(index)
    cellview.set_cell_name(name)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = cellview.layout().cell(name).dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(picture, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Generator of doc/img/layout.png, the drawn core by layer; needs the klayout module.

    $PYTHON_EXE tools/layout_png.py build/gds/isle_drive.gds doc/img/layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay
from PIL import Image

# Drawn layers shown, bottom to top (GDS layer, datatype); marker and text
# layers of the PCells are left out so the picture shows what is built.
SHOWN = [(31, 0), (1, 0), (14, 0), (5, 0), (128, 0), (8, 0), (19, 0), (10, 0),
         (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (126, 0)]
WIDTH = 1400  # pixels; the height follows the core's aspect ratio


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    # colours: the kit's layer properties
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    wanted = set(SHOWN)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in wanted
        it.next()
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    view.zoom_box(box)  # edge to edge: pixels map linearly to um
    height = int(WIDTH * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH, height)
    # 64 colours: a small file
    Image.open(png).convert("RGB").quantize(64).save(png, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])

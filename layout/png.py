# =============================================================================
# png.py      small PNG picture of a drawn cell's GDS
# =============================================================================
import os
import sys

import klayout.lay as lay

WIDTH = 1200


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])

# =============================================================================
# png.py      picture of a drawn cell from its GDS
# =============================================================================
import os
import sys

import klayout.lay as lay

SIZE = 800


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py CELL.gds CELL.png")
    main(*sys.argv[1:])

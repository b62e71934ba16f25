#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot.py: picture of the routed rx_logic from its GDS
# ------------------------------------------------------------------------------------------------
# Run with the Python that has KLayout's module ($PYTHON_EXE): plot.py GDS PNG
import sys

import klayout.lay as lay

LAYERS = "/opt/orfs/flow/platforms/ihp-sg13g2/sg13g2.lyp"
WIDTH  = 600                     # pixels; the PNG stays under 150 kB


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, LAYERS, True)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])

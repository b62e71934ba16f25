#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot.py: picture of the routed rx_logic from its GDS
# ------------------------------------------------------------------------------------------------
# Run with the Python that has KLayout's module ($PYTHON_EXE): plot.py GDS PNG
import sys

import klayout.lay as lay

LAYERS = "/opt/orfs/flow/platforms/ihp-sg13g2/sg13g2.lyp"
WIDTH  = 900                     # pixels; the PNG stays under 150 kB


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, None, True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])

# Core layout plot

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # Size the image to the drawing's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print("plot: %s, %d x %d pixels, core %.1f x %.1f um" % (png, width, height, box.width(), box.height()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py CORE.gds PLOT.png")
    main(sys.argv[1], sys.argv[2])

import os
import sys

import pya

WIDTH = 800


def main(gds, png):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "sky130hd.lyp"))
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    if not os.path.isfile(png):
        sys.exit(f"picture: {png} was not written")


main(gds, png)  # noqa: F821 (set by klayout -rd)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py : PNG of a layout with the kit's colours
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

WIDTH = 800


def main(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: no layout {gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box, False)
    print(f"{png}: {WIDTH} x {height} px, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds FIGURE.png")
    main(sys.argv[1], sys.argv[2])

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py : PNG of the drawn blocks with the kit's colours
# ----------------------------------------------------------------------------
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
GAP   = 20.0      # um between blocks


def merge(paths):
    """The blocks' top cells side by side, bottoms aligned, in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pigra_blocks")
    x = 0.0
    for path in paths:
        if not os.path.isfile(path):
            raise SystemExit(f"plot_layout: no layout {path}")
        source = db.Layout()
        source.read(path)
        if len(source.top_cells()) != 1:
            raise SystemExit(f"plot_layout: {path}: not one top cell")
        block = layout.create_cell(source.top_cell().name)
        block.copy_tree(source.top_cell())
        box = block.dbbox()
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    return layout


def main(png, paths):
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    with tempfile.TemporaryDirectory() as folder:
        gds = os.path.join(folder, "pigra_blocks.gds")
        merge(paths).write(gds)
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
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_layout.py FIGURE.png LAYOUT.gds [LAYOUT.gds ...]")
    main(sys.argv[1], sys.argv[2:])

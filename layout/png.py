#!/usr/bin/env python3
"""PNG of a drawn cell from its GDS, with the kit's layer colours: png.py CELL.gds OUT.png"""

import os
import sys

import klayout.lay as lay

LONG_SIDE_PX = 800


def main(gds, png):
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = LONG_SIDE_PX / max(box.width(), box.height())
    view.save_image(png, max(100, int(box.width() * scale)), max(100, int(box.height() * scale)))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: png.py CELL.gds OUT.png")
    main(*sys.argv[1:])

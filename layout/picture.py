#!/usr/bin/env python3
# Generator of the layout pictures in doc/ (layout.png, latch.png) from a GDS, run by `make layout`.
import os
import sys

import klayout.db as db
import klayout.lay as lay


# (layer, datatype): fill colour, dither pattern; drawn bottom up
SHOWN = [((31, 0), 0xd8d8a0, 1), ((1, 0), 0x30a030, 0), ((5, 0), 0xc03030, 0), ((8, 0), 0x3050d0, 0),
         ((10, 0), 0x50a0e0, 0), ((30, 0), 0xa050c0, 0), ((50, 0), 0xd09030, 0), ((67, 0), 0x808080, 1),
         ((36, 0), 0x404040, 2), ((126, 0), 0xe0b0b0, 3), ((134, 0), 0x906060, 3)]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (800, 680)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), color, dither in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (layer, datatype)
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print("picture: %s (%d bytes)" % (png, os.path.getsize(png)))


if __name__ == "__main__":
    main()

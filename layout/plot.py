#!/usr/bin/env python3
"""A PNG of a GDS's top cell: plot.py GDS PNG [WIDTH_PX] [x0 y0 x1 y1 um to zoom]."""
import sys

import klayout.lay as lay

COLOURS = {(64, 20): 0x88ccff, (65, 20): 0x00aa00, (65, 44): 0x996600, (66, 20): 0xff0000, (67, 20): 0xaa66ff,
           (68, 20): 0x3366ff, (69, 20): 0xff66cc, (70, 20): 0x22bbbb, (71, 20): 0xdddd00, (89, 44): 0xff8800,
           (125, 44): 0x888888}


def main(argv):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(argv[1], True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    for info in layout.layer_infos():
        colour = COLOURS.get((info.layer, info.datatype))
        if colour is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 2 if (info.layer, info.datatype) in ((71, 20), (70, 20), (89, 44)) else 1
        view.insert_layer(view.end_layers(), props)
    width = int(argv[3]) if len(argv) > 3 else 1200
    if len(argv) > 7:
        import klayout.db as db
        view.zoom_box(db.DBox(*map(float, argv[4:8])))
    else:
        view.zoom_fit()
    box = view.box() if len(argv) > 7 else view.cellview(0).cell.dbbox()
    view.save_image(argv[2], width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    main(sys.argv)

"""Picture of one cell's layout"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawn layers, bottom up: (GDS layer, datatype), colour, dither pattern (1 is an outline)
LAYERS = [
    ("NWell", (31, 0), 0x208020, 1),
    ("ThickGateOx", (44, 0), 0x707070, 1),
    ("pSD", (14, 0), 0xc08000, 1),
    ("Activ", (1, 0), 0x30c030, 9),
    ("GatPoly", (5, 0), 0xe02020, 5),
    ("Metal1", (8, 0), 0x2040ff, 10),
    ("Metal2", (10, 0), 0xe0a000, 11),
    ("Cont", (6, 0), 0x000000, 0),
    ("Via1", (19, 0), 0xa000a0, 0),
    ("prBoundary", (189, 4), 0x000000, 1),
]


def main():
    parser = argparse.ArgumentParser(description="draw a cell's GDS as a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    parser.add_argument("--window", nargs=4, type=float, metavar=("LEFT", "BOTTOM", "RIGHT", "TOP"),
                        help="part of the cell to draw, um")
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        print(f"cell_picture: no file {args.gds}", file=sys.stderr)
        return 1

    # load the layout and give each drawn layer its colour
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    layout = view.cellview(0).layout()
    view.clear_layers()
    for name, (layer, datatype), colour, dither in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = dither
        node.width = 2 if dither == 1 else 1
        view.insert_layer(view.end_layers(), node)
    for text in ((8, 25), (10, 25)):
        if layout.find_layer(*text) is not None:
            node = lay.LayerPropertiesNode()
            node.source = f"{text[0]}/{text[1]}@1"
            node.frame_color = 0x000000
            view.insert_layer(view.end_layers(), node)

    # frame the cell, or the window asked for
    box = layout.top_cell().dbbox()
    if args.window:
        box = db.DBox(*args.window)
    view.max_hier()
    view.zoom_box(box.enlarged(0.2, 0.2))
    height = round(args.width * (box.height() + 0.4) / (box.width() + 0.4))
    view.save_image(args.png, args.width, height)
    print(f"cell_picture: wrote {args.png}, {args.width} by {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Picture of the routed latch array"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

FOOTER = "ugm_tmfooter_hv_1"
BIT_CELL = "ugm_latbit_1"
# kit cells are outlined, fill cells and the power grid's via cells are not
KIT_PREFIX = "sg13g2_"

# routing metals of SG13G2 (GDS layer, datatype) and their colours
ROUTING = {"Metal2": ((10, 0), 0x9090d0), "Metal3": ((30, 0), 0xd09090), "Metal4": ((50, 0), 0x90c090),
           "Metal5": ((67, 0), 0xc0a060)}
# cell outlines drawn onto spare layers
OUTLINES = {"footer": ((1000, 0), 0xe07000, 0), "bit cell": ((1001, 0), 0x2060c0, 0),
            "other cell": ((1002, 0), 0x808080, 1)}


def main():
    parser = argparse.ArgumentParser(description="draw the routed block's GDS as a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        print(f"block_picture: no file {args.gds}", file=sys.stderr)
        return 1

    # outline every instance of the top cell on a layer of its kind
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    layers = {kind: layout.layer(*spec[0]) for kind, spec in OUTLINES.items()}
    counts = dict.fromkeys(OUTLINES, 0)
    for instance in top.each_inst():
        name = instance.cell.name
        kind = "footer" if name == FOOTER else "bit cell" if name == BIT_CELL else "other cell"
        if kind == "other cell" and (not name.startswith(KIT_PREFIX) or "fill" in name):
            continue
        top.shapes(layers[kind]).insert(instance.bbox())
        counts[kind] += 1
    print("block_picture: " + ", ".join(f"{count} {kind}s" for kind, count in counts.items()))

    # show the routing under the outlines
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, True)
    view.clear_layers()
    for name, ((number, datatype), colour) in ROUTING.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 1
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    for kind, ((number, datatype), colour, pattern) in OUTLINES.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    # draw at the block's aspect ratio
    box = top.dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"block_picture: wrote {args.png}, {args.width} by {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())

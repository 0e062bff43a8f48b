import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PIXELS = 640
# asap7 routing layers, lowest first
METALS = [("M2", 20, 0x3d7bd9), ("M3", 30, 0x2fa84f), ("M4", 40, 0xe0a020),
          ("M5", 50, 0xd04040), ("M6", 60, 0x9050c0), ("M7", 70, 0x20b0b0)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the routed logic's metal layers from its GDS as a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        raise SystemExit(f"{args.gds}: no routed GDS; run the flow first")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), False)
    layout = view.cellview(0).layout()
    view.clear_layers()
    present = {(info.layer, info.datatype) for info in (layout.get_info(index) for index in layout.layer_indexes())}
    for name, number, colour in METALS:
        if (number, 0) not in present:
            raise SystemExit(f"{args.gds}: no {name} ({number}/0)")
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), PIXELS, PIXELS, 0, 0, 0, db.DBox(), False)
    print(f"{args.png}: {', '.join(name for name, _, _ in METALS)} of {args.gds}, {PIXELS} x {PIXELS} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())

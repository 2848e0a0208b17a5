"""Layout pictures for the documentation."""

import argparse
import os
import sys

import klayout.lay as lay

GENERATOR = "KLayout LayoutView"


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS file to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (args.gds, layers):
        if not os.path.isfile(path):
            sys.exit(f"error: {path} is missing")
    print(f"{GENERATOR}: {args.gds} -> {args.png}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's shape that of the cell
    box = view.active_cellview().cell.dbbox()
    if box.width() <= 0 or box.height() <= 0:
        sys.exit(f"error: {args.gds} has an empty top cell")
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    if not os.path.isfile(args.png) or os.path.getsize(args.png) == 0:
        sys.exit(f"error: KLayout wrote no {args.png}")
    print(f"wrote {args.png} ({os.path.getsize(args.png) // 1024} kB, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()

"""Picture of a drawn layout in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LARGEST_BYTES = 300_000


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800, help="pixels")
    args = parser.parse_args(argv)

    colours = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for needed in (Path(args.gds), colours):
        if not needed.is_file():
            print(f"layout_png: {needed} is missing", file=sys.stderr)
            return 1

    # Load the layout with every level shown
    print(f"layout_png: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()

    # Write the picture at the cell's aspect
    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, height)
    size = Path(args.png).stat().st_size
    print(f"layout_png: wrote {args.png}, {args.width} x {height} px, {size / 1000:.0f} kB")
    if size > LARGEST_BYTES:
        print(f"layout_png: {args.png} is over {LARGEST_BYTES / 1000:.0f} kB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

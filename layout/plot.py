"""Render a GDS to a PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        sys.exit(f"plot: no layout {args.gds}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(args.width * box.height() / box.width())
    view.save_image(str(args.png), args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())

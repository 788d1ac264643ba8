"""Draws a built GDS as a PNG with the kit's layer colours, for the README and the datasheet."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def draw(gds, png, width, height):
    if not Path(gds).is_file():
        raise SystemExit(f"layout_picture: no {gds}")
    if not KIT_LAYERS.is_file():
        raise SystemExit(f"layout_picture: no {KIT_LAYERS}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT_LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)
    draw(args.gds, args.png, args.width, args.height)


if __name__ == "__main__":
    sys.exit(main())

"""Picture of a drawn cell."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="render a GDS cell to a PNG picture with KLayout")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels")
    parser.add_argument("--height", type=int, default=500, help="picture height in pixels")
    arguments = parser.parse_args(argv)

    gds = Path(arguments.gds)
    if not gds.is_file():
        sys.exit(f"error: {gds}: no such file")

    # Show every layer of the top cell in the kit's colours, without the labels
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"error: {layers}: no such file")
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    print(f"writing {arguments.png}")
    view.save_image(arguments.png, arguments.width, arguments.height)


if __name__ == "__main__":
    main()

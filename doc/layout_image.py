import argparse
import os
from pathlib import Path

import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (14, 0), (36, 0)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    # Only the drawn layers of devices and wiring, so the picture stays legible
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.zoom_fit()
    box = view.box()
    height = round(args.width * box.height() / box.width())
    view.save_image(str(args.png), args.width, height)


if __name__ == "__main__":
    main()

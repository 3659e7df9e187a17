#!/usr/bin/env python3
import argparse
import os
from pathlib import Path

import klayout.lay as lay

# implants, markers and the boundary hide the wiring at this scale
HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (235, 4), (64, 16), (65, 44), (81, 4)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--out", default="doc/jacl_core.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()

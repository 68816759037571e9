#!/usr/bin/env python3
"""Picture of the drawn cdac_array for the documents, from the GDS that make layout writes."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]

# Layers worth seeing at this scale: metal1 to metal4, MIM and the switch devices
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (65, 20), (66, 20), (64, 20)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=ROOT / "build/layout/cdac_array.gds")
    parser.add_argument("--output", default=ROOT / "doc/layout.png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=520)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        raise SystemExit(f"{args.gds} is missing, run make layout first")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))

    # Plain white background, only the routing and device layers
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(str(args.output), args.width, args.height)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()

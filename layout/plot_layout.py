#!/usr/bin/env python3
"""Render a drawn block to a small PNG."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers worth seeing at this scale: diffusion, poly, poly resistor, metals 1 to 4 and the MIM
SHOWN = {(65, 20), (66, 20), (66, 13), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/cadrung_ladder.gds")
    parser.add_argument("--out", default="doc/ladder_layout.png")
    parser.add_argument("--scale", type=float, default=2.7, help="pixels per um")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"plot_layout: no layout {args.gds}, run make layout first", file=sys.stderr)
        return 1

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    # Show only the layers that read at this scale
    layout = view.cellview(0).layout()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()

    # Draw the whole block at the given scale
    frame = layout.top_cell().dbbox()
    width = max(120, int(round(frame.width() * args.scale)))
    height = max(120, int(round(frame.height() * args.scale)))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(args.out, width, height)
    print(f"plot_layout: generated {args.out} from {args.gds} ({os.path.getsize(args.out) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

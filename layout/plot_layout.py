#!/usr/bin/env python3
"""Draws doc/img/BLOCK_layout.png from build/layout/BLOCK.gds, for the block named (core by default)."""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# layer colours, bottom to top
COLOURS = {
    (65, 20): 0x2e8b57,   # diffusion
    (65, 44): 0x8b6914,   # taps
    (66, 20): 0xd03030,   # poly
    (68, 20): 0x4060ff,   # metal 1
    (69, 20): 0xc040c0,   # metal 2
    (70, 20): 0x20b0b0,   # metal 3
    (89, 44): 0xe09020,   # MIM
    (71, 20): 0xd8d030,   # metal 4
}


def main():
    block = sys.argv[1] if len(sys.argv) > 1 else "core"
    gds = ROOT / "build" / "layout" / f"{block}.gds"
    png = ROOT / "doc" / "img" / f"{block}_layout.png"
    if not gds.exists():
        sys.exit(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), 0)
    view.max_hier()
    properties = view.begin_layers()
    while not properties.at_end():
        layer = properties.current()
        colour = COLOURS.get((layer.source_layer, layer.source_datatype))
        layer.visible = colour is not None
        if colour is not None:
            layer.fill_color = layer.frame_color = colour
            # Upper metals are hatched and MIMs hollow, so the devices stay visible under them.
            layer.dither_pattern = {70: 5, 71: 9, 89: 1}.get(layer.source_layer, 0)
        view.set_layer_properties(properties, layer)
        properties.next()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1000, 1000)
    print(f"wrote {png.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

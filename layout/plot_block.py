#!/usr/bin/env python3
# =============================================================================
# plot_block.py  Datasheet picture of a drawn block
# =============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Layers shown: Activ, GatPoly, Metal1 to Metal5, PolyRes and pSD
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (128, 0), (14, 0)}
LONG_SIDE_PIXELS = 700


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_block.py BLOCK")
    block = sys.argv[1]
    GDS = Path(f"build/gds/{block}.gds")
    PNG = Path(f"doc/{block}_layout.png")
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Keep the layers that show the floorplan, hide the rest
    layout = view.cellview(0).layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        iterator.next()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)

    scale = LONG_SIDE_PIXELS / max(box.width(), box.height())
    width_pixels, height_pixels = round(scale * box.width()), round(scale * box.height())
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), width_pixels, height_pixels)
    print(f"wrote {PNG}, {width_pixels} x {height_pixels} pixels, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

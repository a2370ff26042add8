#!/usr/bin/env python3
# =============================================================================
# plot_core.py  Datasheet picture of the drawn core
# =============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/gds/vref_core.gds")
PNG = Path("doc/vref_core_layout.png")
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Layers shown: Activ, GatPoly, Metal1 to Metal5, PolyRes and pSD
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (128, 0), (14, 0)}
WIDTH_PIXELS = 900


def main():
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

    height_pixels = round(WIDTH_PIXELS * box.height() / box.width())
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), WIDTH_PIXELS, height_pixels)
    print(f"wrote {PNG}, {WIDTH_PIXELS} x {height_pixels} pixels, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

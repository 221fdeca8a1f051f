"""Draw the core layout from build/layout/core.gds (make layout) into doc/core_layout.png."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "core.gds"
PNG = ROOT / "doc" / "core_layout.png"
HEIGHT = 1000

# wells, diffusion, poly, metals 1 to 5, top metal 1 and the mim layer
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.max_hier()
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

    # the well is drawn hollow so that the pmos rows show through
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        shown = (node.source_layer, node.source_datatype)
        node.visible = shown in SHOWN
        if shown == (31, 0):
            node.dither_pattern = 1
        view.set_layer_properties(layers, node)
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    extent = view.active_cellview().cell.dbbox()
    width = round(HEIGHT * extent.width() / extent.height())
    view.save_image(str(PNG), width, HEIGHT)
    print(f"wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()

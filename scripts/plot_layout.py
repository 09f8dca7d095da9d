#!/usr/bin/env python3
"""Generate doc/barreg_slice_layout.png from build/layout/barreg_slice.gds (make slice first)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# drawing layers shown, as GDS layer/datatype; implants and markers only clutter the picture
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/barreg_slice.gds")
    parser.add_argument("-o", "--output", default="doc/barreg_slice_layout.png")
    parser.add_argument("--height", type=int, default=1400, help="image height in pixels")
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"plot_layout: no {gds}; run make slice first")
    layers = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"plot_layout: no layer properties at {layers}; is PDK_ROOT set?")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()

    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current().dup()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(entry, node)
        entry.next()

    cell = view.active_cellview().cell
    box = cell.dbbox()
    width = max(1, round(args.height * box.width() / box.height()))
    view.zoom_box(box.enlarged(0.3, 0.3))
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), width, args.height)
    print(f"plot_layout: wrote {output} ({output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Generate doc/barreg_slice_layout.png from build/layout/barreg_slice.gds, or with --column
doc/barreg_column_layout.png from the drawn leaves of two mirrored columns stacked in floorplan
order (make slice column first)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers shown, as GDS layer/datatype; implants and markers only clutter the picture
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20)}


# bottom to top: write driver, slice (heads up), the read band, half-column (heads down)
COLUMN_ORDER = ["barreg_wdriver", "barreg_slice", "barreg_globalbl", "barreg_globalbl", "barreg_outlatch",
                "barreg_outlatch", "barreg_halfcol"]


def stacked_column(folder, output):
    """Two columns of drawn leaves, the second mirrored, abutted as the floorplan places them."""
    layout = db.Layout()
    top = layout.create_cell("column_pair")
    cells = {}
    for name in dict.fromkeys(COLUMN_ORDER):
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"plot_layout: no {path}; run make slice column first")
        part = db.Layout()
        part.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        cells[name] = cell
    pitch = cells["barreg_slice"].dbbox().width()
    y = 0.0
    for name in COLUMN_ORDER:
        box = cells[name].dbbox()
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(0, False, -box.left, y - box.bottom)))
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(2, True, pitch + box.right, y - box.bottom)))
        y += box.height()
    layout.write(str(output))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/barreg_slice.gds")
    parser.add_argument("-o", "--output", default="doc/barreg_slice_layout.png")
    parser.add_argument("--height", type=int, default=1400, help="image height in pixels")
    parser.add_argument("--column", action="store_true", help="two mirrored columns of every drawn leaf")
    args = parser.parse_args()
    if args.column:
        stacked = Path("build/layout/column_pair.gds")
        stacked_column("build/layout", stacked)
        args.gds = str(stacked)
        if args.output == "doc/barreg_slice_layout.png":
            args.output = "doc/barreg_column_layout.png"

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

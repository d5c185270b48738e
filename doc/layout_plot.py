"""Generator of layout.png beside it, from the GDS that make layout writes.

    make layout-plot    (runs: $PYTHON_EXE doc/layout_plot.py build/layout --output doc/layout.png)

Each drawn block is rendered with the kit's layer colours, side by side at one scale.
"""

import argparse
import os
import sys
from pathlib import Path

BLOCKS = ["core", "bank", "varactor"]
PIXELS_PER_UM = 2.0


def main():
    parser = argparse.ArgumentParser(description="render the drawn blocks to one PNG")
    parser.add_argument("folder", help="folder holding core.gds, bank.gds and varactor.gds")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        sys.exit("layout_plot: the klayout module is missing; run it with $PYTHON_EXE")
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        sys.exit(f"layout_plot: no layer properties at {properties}; set PDK_ROOT")

    # every block into one layout, placed left to right with a 20 um gap
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("nartune_blocks")
    x = 0.0
    for name in BLOCKS:
        path = Path(args.folder) / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"layout_plot: no {path}; run make layout first")
        source = db.Layout()
        source.read(str(path))
        cell = source.cell(name)
        if cell is None:
            sys.exit(f"layout_plot: {path} has no cell {name}")
        target = combined.create_cell(name)
        target.copy_tree(cell)
        bounds = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - bounds.left, -bounds.bottom)))
        x += bounds.width() + 20.0

    view = lay.LayoutView()
    index = view.show_layout(combined, False)
    view.active_cellview_index = index
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    bounds = top.dbbox()
    width = int(bounds.width() * PIXELS_PER_UM) + 40
    height = int(bounds.height() * PIXELS_PER_UM) + 40
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(args.output, width, height)
    print(f"wrote {args.output} ({width} x {height})")


if __name__ == "__main__":
    main()

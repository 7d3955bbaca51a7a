"""Writes doc/layout.png: the four drawn leaves of the core side by side, from build/layout/*.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LEAVES = ["pair", "mirror", "bank", "varactor"]
GAP = 20.0


def main(folder="build/layout", output="doc/layout.png"):
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("core_leaves")
    x = 0.0
    for leaf in LEAVES:
        path = Path(folder) / f"{leaf}.gds"
        if not path.is_file():
            sys.exit(f"{path} is missing: run make layout first")
        source = db.Layout()
        source.read(str(path))
        cell = source.top_cells()[0]
        target = combined.create_cell(leaf)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(_save(combined)), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 1400, 640)
    print(f"wrote {output}")


def _save(layout):
    path = Path("build/layout/core_leaves.gds")
    layout.write(str(path))
    return path


if __name__ == "__main__":
    main(*sys.argv[1:])

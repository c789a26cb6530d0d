"""Layout picture of a drawn cell.

Renders build/layout/CELL.gds to doc/layout_CELL.png with KLayout's layer colours.
Run with klayout's Python module: python3 scripts/plot_layout.py CELL
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: plot_layout.py CELL")
    cell = sys.argv[1]
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"no layout at {gds}: run make layout first")
    png = ROOT / "doc" / f"layout_{cell}.png"

    # load the cell and the kit's layer colours
    print(f"rendering {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"{gds} has no cell named {cell}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    # write a small picture
    view.save_image(str(png), 800, 600)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()

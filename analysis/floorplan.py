# ============================================================================
# floorplan.py   picture of a drawn cell for the datasheets
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# metals and cuts only, so that the placement of the cells reads at page size
SHOWN = ("Activ", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def render(gds, top, picture, width):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not kit.is_file():
        raise SystemExit(f"floorplan: the layer properties {kit} are missing; set PDK_ROOT")
    if not Path(gds).is_file():
        raise SystemExit(f"floorplan: {gds} is missing; run make first")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit))
    layout = view.cellview(0).layout()
    if not layout.has_cell(top):
        raise SystemExit(f"floorplan: {gds} has no cell {top}")
    view.select_cell(layout.cell(top).cell_index(), 0)
    view.max_hier()

    for node in view.each_layer():
        node.visible = any(node.name.startswith(shown) for shown in SHOWN)
    view.zoom_fit()

    box = layout.cell(top).dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(picture), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 analysis/floorplan.py")
    parser.add_argument("gds")
    parser.add_argument("picture")
    parser.add_argument("--top", required=True)
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)
    render(args.gds, args.top, args.picture, args.width)


if __name__ == "__main__":
    sys.exit(main())

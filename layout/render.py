#!/usr/bin/env python3
# ------------------------------------------------------------------
# render.py   generates the PNG picture of the core layout
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PIXELS = 900
# the kit's own colours and stipples
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/gds/ps_core.gds"
    png = Path(argv[2] if len(argv) > 2 else "doc/ps_core.png")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(db.DVector(4, 2))
    view.zoom_box(box)
    height = round(PIXELS * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), PIXELS, height)
    print(f"wrote {png}, {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(sys.argv)

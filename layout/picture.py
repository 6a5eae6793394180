"""Writes doc/img/vco_core_layout.png from the drawn core's GDS (run by make layout-png with $PYTHON_EXE)."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=360):
    for path in (Path(gds), LAYERS):
        if not path.is_file():
            sys.exit(f"missing {path}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(LAYERS))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)
    print(f"wrote {png} ({width} x {height} px)")


if __name__ == "__main__":
    main(*sys.argv[1:3])

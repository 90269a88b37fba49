#!/usr/bin/env python3
"""A picture of a drawn cell for the datasheet, in the kit's own layer colours.

    $PYTHON_EXE scripts/plot_layout.py build/layout/ota_core.gds doc/plots/ota_core_layout.png

Needs the klayout module (the one of $PYTHON_EXE). The picture is WIDTH pixels wide, its height
follows the cell's aspect.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    for path in (gds, LAYER_PROPERTIES):
        if not path.is_file():
            print(f"plot_layout: {path}: missing", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    # the cell's own box: zoom_fit on a view without a window gives a square one
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, box, False)
    print(f"plot_layout: {png} ({WIDTH} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

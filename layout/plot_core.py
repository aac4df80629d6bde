"""Writes doc/kinvo_core.png, the drawn core as the kit's layer colours show it, or with
arguments GDS PNG that picture of another drawn core.

Generated files: rerun with `make doc/kinvo_core.png doc/kinvo_core_tx.png` after the layout changes.
"""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/kinvo_core.gds"
PNG = "doc/kinvo_core.png"


def main(argv):
    gds, png = argv[1:3] if len(argv) == 3 else (GDS, PNG)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 560, 1100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Writes doc/kinvo_core.png, the drawn core as the kit's layer colours show it.

Generated file: rerun with `make doc/kinvo_core.png` after the layout changes.
"""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/kinvo_core.gds"
PNG = "doc/kinvo_core.png"


def main():
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 560, 1100)
    return 0


if __name__ == "__main__":
    sys.exit(main())

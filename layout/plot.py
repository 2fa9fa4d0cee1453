import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# metals, MIM and the device layers; implants and markers only clutter a picture
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (31, 0), (128, 0)}


def main(gds, png, cell="legook_core"):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.cellview(0).cell_name = cell
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1150)


if __name__ == "__main__":
    main(*sys.argv[1:])

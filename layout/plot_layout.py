# ============================================================================
# plot_layout.py  PNG of the drawn sampled mirror core
# ============================================================================

import os
import sys

import klayout.lay as lay

KIT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2", "libs.tech", "klayout", "tech")
WIDTH    = 900
HEIGHT   = 1200

# PCell texts, pins and markers clutter a small picture, port labels stay
HIDDEN = {(63, 0), (51, 0), (40, 0), (8, 2), (5, 2), (31, 2)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT_TECH, "sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUTPUT.png")
    main(sys.argv[1], sys.argv[2])

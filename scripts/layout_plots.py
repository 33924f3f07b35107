"""Render each drawn block's GDS to a small PNG under doc/plots/."""

import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0), (1, 20), (7, 21), (26, 0)}


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    if height > 700:
        width, height = int(width * 700 / height), 700
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    for cell in sys.argv[1:]:
        render(f"build/layout/{cell}.gds", f"doc/plots/layout_{cell}.png")

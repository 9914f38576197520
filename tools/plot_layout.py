#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py    picture of the drawn prescaler
# ------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "66/44", "67/44", "68/44"}


def main(gds, output):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()

    # nwell, diffusion, poly, li, metal1, metal2 and their contacts only
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image_with_options(output, 900, 260)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUTPUT.png")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"no layout at {sys.argv[1]}")
    main(sys.argv[1], sys.argv[2])

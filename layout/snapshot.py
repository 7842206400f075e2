# Renders a GDS to PNG: $PYTHON_EXE layout/snapshot.py build/layout/sw_core.gds doc/img/sw_core_layout.png
import os
import sys

import klayout.lay as lay

# implants and cut layers hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (95, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44), (235, 4)}


def main(gds, png, width=900, height=520):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])

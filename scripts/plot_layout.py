"""Renders a drawn block's GDS to a small PNG with the kit's layer colours (run under $PYTHON_EXE)."""
import os
import sys

import klayout.lay as lay

# Layers shown: wells, diffusion, poly, li, met1 to met3 and the MIM; implants and markers
# would hide the devices.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (75, 20)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 560)


if __name__ == "__main__":
    main()

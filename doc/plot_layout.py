import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIZE = 900

# Implants, well markers and the cut arrays hide the drawing at this size, so only the wells,
# diffusion, poly and routing metals are shown.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main(gds, output):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(output, SIZE, SIZE)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

"""Render the decimator's routed layout from the stock flow's GDS to doc/decimator_layout.png."""
import os
import sys

import klayout.lay as lay

GDS = "build/flow/results/sky130hd/decimator/base/6_final.gds"
PNG = "doc/decimator_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Only the routing shows: n-well and the cells' own layers cover every row and hide the wires.
ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (68, 44), (69, 44), (70, 44), (71, 44),
           (235, 4)}


def main(width=480):
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run bash flow/run.sh first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(LAYER_PROPERTIES)

    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in ROUTING
        view.set_layer_properties(layers, properties)
        layers.next()

    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(PNG, width, min(height, 1600))
    print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()

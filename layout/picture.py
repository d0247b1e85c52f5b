"""KLayout view set-up shared by the layout picture scripts."""
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def save_picture(gds, png, width, text=True, layers=None):
    """Write gds as a PNG width pixels wide, showing only the (layer, datatype) pairs in layers if given."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if text else "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)

    if layers is not None:
        properties = view.begin_layers()
        while not properties.at_end():
            current = properties.current()
            current.visible = (current.source_layer, current.source_datatype) in layers
            view.set_layer_properties(properties, current)
            properties.next()

    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, min(height, 1600))

"""Renders a small picture of the drawn array, TopMetal1 left out so the fingers show."""

import os
import sys

import klayout.lay as lay

HIDDEN = {(126, 0), (125, 0)}


def main(arguments):
    if len(arguments) != 2:
        sys.stderr.write("usage: render_array.py LAYOUT.gds PICTURE.png\n")
        return 2
    layout, picture = arguments
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(layout)
    view.load_layer_props(properties)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(picture, 640, 750)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Picture of the routed logic: picture.py OUT.png 6_final.gds"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# metal fill (datatype 22) hides the cells and wires
FILL_DATATYPE = 22


def main():
    out, gds = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(gds)

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = layout.top_cell()
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_datatype == FILL_DATATYPE:
            hidden = node.dup()
            hidden.visible = False
            view.set_layer_properties(layers, hidden)
        layers.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(out, 640, 640)


if __name__ == "__main__":
    main()

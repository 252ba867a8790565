"""Draw a GDS file to a small PNG with the kit's layer colours.

usage: $PYTHON_EXE tools/plot_layout.py [GDS] [PNG] [WIDTH]
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers that only clutter a picture of the whole block
HIDDEN = {(51, 0), (63, 0), (40, 0), (32, 0)}


def plot(gds, png, width=1400):
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) not in HIDDEN and node.source_datatype in (0,)
        properties.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(5.0, 5.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height} px, {os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    plot(arguments[0] if arguments else "build/gds/int1.gds",
         arguments[1] if len(arguments) > 1 else "doc/int1_layout.png",
         int(arguments[2]) if len(arguments) > 2 else 1400)

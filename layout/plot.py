import os

import klayout.db as db
import klayout.lay as lay

CELLS = ["fvc_core", "ring"]
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

for cell in CELLS:
    gds, png = f"build/layout/{cell}.gds", f"doc/plots/{cell}_layout.png"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()

    # Show device, wiring and MIM layers only, with TopMetal1 as an outline so that the MIMs show through.
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        shown = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = shown
        if shown and node.source_layer == 126:
            node.dither_pattern = 1
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image_with_options(png, 1100, 700, 0, 0, 0, db.DBox(), False)
    print(f"{png}: {os.path.getsize(png) / 1000:.0f} kB")

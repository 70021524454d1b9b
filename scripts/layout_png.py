# Layout pictures for the documents

import os
import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
pictures = [
    ("build/layout/pga_top.gds", "doc/pga_top_layout.png", 420, 880),
    ("build/layout/pga_core.gds", "doc/pga_core_layout.png", 800, 760),
]

# Hide implant, marker and text layers
hidden = {"nsdm", "psdm", "hvtp", "lvtn", "npc", "areaid", "text", "label", "pin", "boundary", "prBoundary"}

for gds, png, width, height in pictures:
    # Load with the kit's colours
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        name = props.name.lower()
        if any(word.lower() in name for word in hidden):
            props.visible = False
            view.set_layer_properties(iterator, props)
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    print("layout_png: showing " + str(box))
    view.save_image_with_options(png, width, height, 1, 1, 1, box, False)
    print("layout_png: wrote " + png)

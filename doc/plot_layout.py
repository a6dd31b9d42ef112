# Layout pictures

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
FIGURES = {"q_array": (640, 640), "r_ratio": (800, 400), "ea_input": (800, 320)}

for cell, (width, height) in FIGURES.items():
    layout = f"build/gds/{cell}.gds"
    figure = f"doc/{cell}_layout.png"

    # load the layout with the kit's colours
    view = pya.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # write the picture
    view.save_image(figure, width, height)
    print(f"plot_layout: wrote {figure}")

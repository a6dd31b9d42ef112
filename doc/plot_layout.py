# q_array layout picture

import os

import pya

LAYOUT = "build/gds/q_array.gds"
FIGURE = "doc/q_array_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIZE = 640

# load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(LAYOUT, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# write the picture
view.save_image(FIGURE, SIZE, SIZE)
print(f"plot_layout: wrote {FIGURE}")

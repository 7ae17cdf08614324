# Generates doc/power_core_layout.png from the drawn power core
#
# Run with: klayout -zz -r layout/plot_power_core.py -rd gds=GDS -rd png=PNG

import os

import pya

WIDTH = 640
HEIGHT = 1180

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Draw the whole cell and save it
view.zoom_fit()
print(f"plot {gds} into {png}")
view.save_image(png, WIDTH, HEIGHT)
size = os.path.getsize(png)
print(f"wrote {png}, {size} bytes")

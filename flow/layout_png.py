# Picture of the routed register: klayout -zz -rd gds=GDS -rd png=PNG -r flow/layout_png.py
import os

import klayout.lay as lay

SHOWN = {"Activ", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}

view = lay.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# The cells show by their active areas and the routing above Metal1. Every layer with its
# hatched fill made a picture of over 150 kB.
view.set_config("no-stipple", "true")
for layer in view.each_layer():
    layer.visible = layer.name.split(".")[0] in SHOWN

view.zoom_fit()
view.save_image(png, 512, 512)
print(f"wrote {png}")

# Makes doc/img/mdac1_layout.png from build/gds/mdac1.gds (run as klayout -zz -r layout/plot.py)
import os

import pya

gds = "build/gds/mdac1.gds"
png = "doc/img/mdac1_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Diffusion, poly, li, metals, capm and well; implants and markers would hide the devices
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
item = view.begin_layers()
while not item.at_end():
    node = item.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    item.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 1000)
print(f"wrote {png} ({os.path.getsize(png)} bytes)")

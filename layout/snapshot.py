# Layout snapshot
import os

import klayout.db as db
import klayout.lay as lay

gds = os.environ.get("GDS", "build/layout/lonchop_ea.gds")
png = os.environ.get("PNG", "doc/lonchop_ea_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Show the drawn layers up to metal 3, without the text and pin layers
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (66, 13)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()

print(f"snapshot: writing {png}")
view.save_image(png, 600, 1000)

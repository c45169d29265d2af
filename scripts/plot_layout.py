# Layout plot of the drawn core
# Run as: klayout -zz -rd gds=build/layout/rx_core.gds -rd png=doc/plots/rx_core_layout.png -r scripts/plot_layout.py

import os
import klayout.lay as lay

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
gds = globals().get("gds", "build/layout/rx_core.gds")
png = globals().get("png", "doc/plots/rx_core_layout.png")

# Show the drawing layers up to metal4 in the kit's colours
shown = {"diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing", "met1.drawing",
         "met2.drawing", "met3.drawing", "met4.drawing", "capm.drawing"}

print(f"plot_layout: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = props.name.split(" - ")[0] in shown
    node.next()
view.max_hier()
view.zoom_fit()

# Tall cell: keep the aspect and a small file
view.save_image(png, 420, 1050)
print(f"plot_layout: wrote {png} ({os.path.getsize(png)} bytes)")

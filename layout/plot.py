# ---------------------------------------------------------------------------
# plot.py  PNG of a drawn cell with the kit's layer colours
# ---------------------------------------------------------------------------
# klayout -zz -r layout/plot.py -rd gds=build/gds/zm_core.gds -rd png=doc/zm_core_layout.png
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# hide the kit's marker and text layers, which would cover the drawing
for node in view.each_layer():
    if node.source_layer in (63, 51, 52, 26, 128, 24, 40) or node.source_datatype == 2:
        node.visible = False
view.zoom_fit()
view.save_image(png, 1200, 480)
print(f"wrote {png}")

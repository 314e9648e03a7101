# Renders the ring core's GDS to a PNG: klayout -zz -r scripts/layout_plot.py -rd gds=... -rd out=...
import os

import pya

LAYERS = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "70/44", "71/20"]

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
shown = {tuple(int(v) for v in layer.split("/")) for layer in LAYERS}
for props in view.each_layer():
    props.visible = (props.source_layer, props.source_datatype) in shown
view.max_hier()
view.zoom_fit()
view.save_image(out, 1800, 620)

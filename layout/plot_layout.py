import os

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {(111, 0), (128, 0), (52, 0), (8, 25), (10, 25), (30, 25), (50, 25)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
# gds and png are given on the command line (klayout -zz -r ... -rd gds=FILE -rd png=FILE)
index = view.load_layout(gds, True)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
layout = view.cellview(index).layout()
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    if (props.source_layer, props.source_datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(node, props)
    node.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 760)
print("plot_layout: wrote", png)

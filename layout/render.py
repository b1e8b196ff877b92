import os

import pya

# run by klayout -zz with -rd gds=... -rd png=...
view = pya.LayoutView()
view.load_layout(gds, 0)
tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(tech)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# implants, wells and markers hide the devices at this scale
hidden = {(93, 44), (94, 20), (95, 20), (64, 20), (125, 44), (86, 20), (66, 13), (235, 4)}
drawn = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (69, 16)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in drawn and key not in hidden
    view.set_layer_properties(layer, props)
    layer.next()

bbox = view.active_cellview().cell.dbbox()
view.save_image(png, 1400, int(1400 * bbox.height() / bbox.width()))

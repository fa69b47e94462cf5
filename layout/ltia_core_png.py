# =============================================================================
# ltia_core_png.py : picture of the drawn core from its GDS
# =============================================================================
# klayout -zz -r layout/ltia_core_png.py -rd gds=GDS -rd png=PNG -rd lyp=LYP

import pya

HEIGHT_PX = 1000

# fill and marker layers that only hide the devices
HIDDEN = {(189, 4), (111, 0), (14, 0), (28, 0), (52, 0), (128, 0), (1, 0), (31, 0)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()
width_px = max(200, int(HEIGHT_PX * box.width() / box.height()))

properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    if (node.source_layer, node.source_datatype) in HIDDEN or node.source_datatype not in (0,):
        node.visible = False
    properties.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(png, width_px, HEIGHT_PX)
print(f"{png}: {box.width():.1f} x {box.height():.1f} um, {width_px} x {HEIGHT_PX} px")

# ------------------------------------------------------------------------------
# plot_layout.py  renders a layout GDS to a small PNG
# ------------------------------------------------------------------------------

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

# Drawn layers shown, with the kit's colours
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (14, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
technology = db.Technology.technology_by_name("sg13g2")
view.load_layer_props(technology.eff_layer_properties_file())
view.max_hier()

for properties in view.each_layer():
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN

view.zoom_fit()
box = view.cellview(index).cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image(out, WIDTH, height)

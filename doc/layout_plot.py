import sys

import klayout.db as db
import klayout.lay as lay

# layer colours: diffusion, poly, resistor body, wells, metals, MIM
COLOURS = {(1, 0): 0x00b000, (5, 0): 0xd02020, (128, 0): 0x900000, (31, 0): 0xd0d000,
           (8, 0): 0x3050ff, (10, 0): 0xff9000, (30, 0): 0x00c8c8, (50, 0): 0xc040c0,
           (67, 0): 0x909000, (36, 0): 0x707070, (126, 0): 0x505050}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    colour = COLOURS.get((props.source_layer, props.source_datatype))
    props.visible = colour is not None
    if colour is not None:
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 1
    view.set_layer_properties(layer, props)
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
width = 1200
view.save_image(png, width, int(width * box.height() / box.width()) + 10)

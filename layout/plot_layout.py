# writes doc/BLOCK_layout.png for the cell bazra_BLOCK, which is committed; rerun with
# `make plot` after a layout change
# klayout -zz -r layout/plot_layout.py -rd cell=CELL
import pya

GDS = f"build/gds/{cell}.gds"
PNG = f"doc/{cell.removeprefix('bazra_')}_layout.png"

# layer, datatype, colour, drawn bottom to top
LAYERS = [
    (1, 0, 0x00cc66), (31, 0, 0xcccccc), (5, 0, 0xcc0000), (8, 0, 0x3366ff),
    (10, 0, 0xcc9900), (30, 0, 0x9933cc), (50, 0, 0x00aaaa), (67, 0, 0xff66cc),
    (36, 0, 0x663300), (126, 0, 0xff9900), (134, 0, 0x555555),
]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.clear_layers()
for layer, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
frame = view.active_cellview().cell.dbbox()
height = max(200, min(900, round(900 * frame.height() / frame.width())))
view.save_image_with_options(PNG, 900, height, 1, 2, 0, pya.DBox(), False)

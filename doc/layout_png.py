"""Picture of a GDS layout: python layout_png.py IN.gds OUT.png [WIDTH]"""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

# sky130 drawing layers, lowest first
layers = [
    ("65/20", 0x33aa33),  # diffusion
    ("66/20", 0xcc3333),  # poly
    ("67/20", 0x9966cc),  # li
    ("68/20", 0x3366ff),  # metal1
    ("69/20", 0xff66cc),  # metal2
    ("70/20", 0x22bbbb),  # metal3
    ("71/20", 0xddaa22),  # metal4
    ("89/44", 0x555555),  # MIM
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.max_hier()
view.clear_layers()
for source, colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = source + "@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)

box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)

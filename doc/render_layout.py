import pya

# KLayout passes gds and png with -rd.
WIDTH = 1000
LAYERS = (
    ("64/20", 0x806040),  # nwell
    ("65/20", 0x30a030),  # diffusion
    ("65/44", 0x60c060),  # tap
    ("66/20", 0xc03030),  # poly
    ("67/20", 0x8080c0),  # local interconnect
    ("68/20", 0x3060e0),  # metal1
    ("69/20", 0xe070e0),  # metal2
    ("70/20", 0x40c0c0),  # metal3
    ("71/20", 0xe0c040),  # metal4
    ("89/44", 0xa0a0a0),  # MIM top plate
)

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.clear_layers()
for source, color in LAYERS:
    layer = pya.LayerPropertiesNode()
    layer.source = f"{source}@1"
    layer.fill_color = color
    layer.frame_color = color
    layer.dither_pattern = 5
    view.insert_layer(view.end_layers(), layer)
view.max_hier()
view.zoom_fit()
box = view.box()
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))

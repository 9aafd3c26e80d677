# Core layout picture, run by klayout -zz with gds and png given by -rd
import pya

# layer, colour and stipple, lowest first; the top metals are left out so the devices show
LAYERS = [
    ((1, 0), 0x9ad39a, 1), ((5, 0), 0xd04040, 1), ((31, 0), 0xc8c8ff, 1),
    ((8, 0), 0x4060d0, 5), ((10, 0), 0x30a0a0, 9), ((30, 0), 0xb050b0, 9),
    ((50, 0), 0xe08020, 1), ((67, 0), 0x808080, 5), ((36, 0), 0x202020, 1),
]
HEIGHT = 1100

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for (layer, datatype), colour, stipple in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.max_hier()
box = view.cellview(0).cell.dbbox()
width = int(HEIGHT * box.width() / box.height()) + 20
view.zoom_box(box.enlarged(4.0, 4.0))
view.save_image_with_options(png, width, HEIGHT + 20, 0, 0, 0.0, pya.DBox(), False)

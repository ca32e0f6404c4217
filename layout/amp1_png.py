import pya

# GDS layer, fill colour, dither pattern (0 solid, 5 sparse hatch, 1 clear)
LAYERS = [
    ((64, 20), 0xd8e8d0, 0, "nwell"),
    ((65, 20), 0x40a040, 0, "diff"),
    ((65, 44), 0x206020, 0, "tap"),
    ((66, 20), 0xd02020, 0, "poly"),
    ((67, 20), 0x8060c0, 5, "li"),
    ((68, 20), 0x2060e0, 5, "met1"),
    ((69, 20), 0xc080e0, 5, "met2"),
    ((70, 20), 0xe0a020, 5, "met3"),
    ((89, 44), 0xa0a0a0, 5, "capm"),
    ((71, 20), 0x30b0b0, 5, "met4"),
    ((68, 5), 0x000000, 1, "met1 label"),
    ((70, 5), 0x000000, 1, "met3 label"),
    ((71, 5), 0x000000, 1, "met4 label"),
]

# gds and png come from klayout's -rd options
view = pya.LayoutView()
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.clear_layers()
for (layer, datatype), colour, dither, name in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.name = name
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.max_hier()
view.zoom_fit()
view.save_image(png, 760, 1000)

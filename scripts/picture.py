# Run as: klayout -zz -r scripts/picture.py -rd gds=GDS -rd cell=CELL -rd png=PNG [-rd width=PIXELS -rd texts=0]
import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (64, 20): (0x8090d0, 1),
    (65, 20): (0x20a020, 5),
    (65, 44): (0x20a020, 10),
    (66, 20): (0xd02020, 8),
    (66, 44): (0x000000, 0),
    (67, 20): (0x9030c0, 3),
    (67, 44): (0x505050, 0),
    (68, 20): (0x2080e0, 4),
    (68, 44): (0x103070, 0),
    (69, 20): (0xe0a020, 1),
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# The array's picture is smaller and leaves out the labels of its cells, which would cover it.
pixels = int(globals().get("width", 1600))
view.set_config("text-visible", "false" if globals().get("texts") == "0" else "true")
index = view.load_layout(gds, True)
view.max_hier()
layout = view.cellview(index).layout()
view.select_cell(layout.cell(cell).cell_index(), index)
view.clear_layers()
for (number, datatype), (colour, pattern) in COLOURS.items():
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
for number in (67, 68, 69):
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/5@1"
    properties.frame_color = 0x000000
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(png, pixels, int(pixels * layout.cell(cell).dbbox().height() / layout.cell(cell).dbbox().width()) + 40)

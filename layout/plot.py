# klayout -zz -r layout/plot.py -rd gds=build/layout/mirror_stage.gds -rd png=doc/plots/mirror_stage_layout.png
# generates the PNG of a cell (make layout-plot writes doc/plots/CELL_layout.png)
import pya

# layer, datatype, colour, dither pattern
shown = [
    (64, 18, 0x9c7ab0, 1),   # dnwell
    (64, 20, 0x6a9a4c, 9),   # nwell
    (65, 20, 0x3c8c3c, 5),   # diff
    (65, 44, 0x8c6c2c, 5),   # tap
    (66, 20, 0xd02020, 7),   # poly
    (86, 20, 0xe08030, 13),  # p+ poly resistor implant
    (67, 20, 0x8c50c8, 10),  # li
    (68, 20, 0x2060e0, 6),   # met1
    (69, 20, 0xd040c0, 11),  # met2
    (70, 20, 0x20b0b0, 12),  # met3
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for layer, datatype, colour, dither in shown:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 900, 680, 0, 0, 0, pya.DBox(), False)

# Generates doc/layout_banks.png from build/layout/bank_c1.gds and bank_c2.gds.
# Run from the project root: klayout -zz -r doc/layout_png.py
import pya

SHOWN = {
    (64, 18): ("#909090", 3), (64, 20): ("#c8b070", 3), (65, 20): ("#30b030", 0), (65, 44): ("#208020", 0),
    (66, 20): ("#d03030", 0), (66, 13): ("#ff9090", 0), (68, 20): ("#3070f0", 0), (69, 20): ("#e0a020", 0),
    (70, 20): ("#20b0b0", 0), (71, 20): ("#c040a0", 1), (89, 44): ("#404040", 2),
}

# both banks side by side in one top cell
layout = pya.Layout()
layout.read("build/layout/bank_c1.gds")
layout.read("build/layout/bank_c2.gds")
top = layout.create_cell("banks")
left = layout.cell("bank_c1")
right = layout.cell("bank_c2")
top.insert(pya.DCellInstArray(left.cell_index(), pya.DTrans(0, 0)))
offset = left.dbbox().right - right.dbbox().left + 40
top.insert(pya.DCellInstArray(right.cell_index(), pya.DTrans(offset, 0)))
layout.write("build/layout/banks_view.gds")

view = pya.LayoutView()
view.load_layout("build/layout/banks_view.gds", False)
view.active_cellview().cell_name = "banks"
view.max_hier()
view.clear_layers()
for (layer, datatype), (color, pattern) in SHOWN.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}"
    node.fill_color = node.frame_color = int(color[1:], 16)
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options("doc/layout_banks.png", 1200, 340, 0, 0, 0, pya.DBox(), False)

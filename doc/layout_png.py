# Generates doc/layout_core.png from build/layout/bank_c1.gds, bank_c2.gds and power_stage.gds.
# Run from the project root: klayout -zz -r doc/layout_png.py
import pya

SHOWN = {
    (64, 18): ("#909090", 3), (64, 20): ("#c8b070", 3), (65, 20): ("#30b030", 0), (65, 44): ("#208020", 0),
    (66, 20): ("#d03030", 0), (66, 13): ("#ff9090", 0), (68, 20): ("#3070f0", 0), (69, 20): ("#e0a020", 0),
    (70, 20): ("#20b0b0", 0), (71, 20): ("#c040a0", 1), (89, 44): ("#404040", 2),
    (200, 0): ("#000000", 0),
}
SCALE_UM = 50
LETTERS_UM = 12

# the three cells side by side in one top cell
layout = pya.Layout()
top = layout.create_cell("core")
notes = top.shapes(layout.layer(200, 0))
letters = pya.TextGenerator.default_generator()
offset = 0.0
for name in ("power_stage", "bank_c1", "bank_c2"):
    layout.read(f"build/layout/{name}.gds")
    cell = layout.cell(name)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(offset - cell.dbbox().left, -cell.dbbox().bottom)))
    # the cell's name under it, as polygons so that the image shows it
    text = letters.text(name, layout.dbu, LETTERS_UM / (letters.height() * letters.dbu()))
    notes.insert(text.moved(pya.DVector(offset, -LETTERS_UM * 1.6).to_itype(layout.dbu)))
    offset += cell.dbbox().width() + 40
# scale bar under the last cell's name
bar = pya.DBox(offset - 40 - SCALE_UM, -LETTERS_UM * 3.2, offset - 40, -LETTERS_UM * 2.8)
notes.insert(bar.to_itype(layout.dbu))
label = letters.text(f"{SCALE_UM} um", layout.dbu, LETTERS_UM / (letters.height() * letters.dbu()))
notes.insert(label.moved(pya.DVector(offset - 40 - SCALE_UM - LETTERS_UM * 5.5, -LETTERS_UM * 3.6).to_itype(layout.dbu)))
layout.write("build/layout/core_view.gds")

view = pya.LayoutView()
view.load_layout("build/layout/core_view.gds", False)
view.active_cellview().cell_name = "core"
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
view.save_image_with_options("doc/layout_core.png", 1400, 380, 0, 0, 0, pya.DBox(), False)

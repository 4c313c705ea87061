import sys
import klayout.db as db
import klayout.lay as lay

# both cells side by side, in the kit's usual colours for the layers that show the structure
layers = [
    ("nwell", 64, 20, "#9cc4e4"),
    ("diff", 65, 20, "#4caf50"),
    ("tap", 65, 44, "#2e7d32"),
    ("poly", 66, 20, "#e53935"),
    ("li", 67, 20, "#8e7cc3"),
    ("met1", 68, 20, "#1e88e5"),
    ("met2", 69, 20, "#ef6c00"),
    ("met3", 70, 20, "#00897b"),
    ("capm", 89, 44, "#6d4c41"),
    ("met4", 71, 20, "#fdd835"),
]

out = sys.argv[1] if len(sys.argv) > 1 else "doc/quantizer_layout.png"
layout = db.Layout()
top = layout.create_cell("quantizer")
x = 0.0
for name in ("ladder", "comparator"):
    part = db.Layout()
    part.read(f"build/layout/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview().cell = top
for name, layer, datatype, color in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 5 if layer >= 69 else 0
    props.transparent = layer >= 69
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = top.dbbox()
view.save_image(out, 1400, int(1400 * box.height() / box.width()) + 20)

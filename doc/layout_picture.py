# usage: python3 doc/layout_picture.py OUT.png CELL.gds [CELL.gds ...]
# several cells are placed side by side, bottoms aligned, in the order given
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

png, paths = sys.argv[1], sys.argv[2:]
if not paths:
    sys.exit("usage: layout_picture.py OUT.png CELL.gds [CELL.gds ...]")
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}

# one row of the given cells
layout = db.Layout()
row = layout.create_cell("picture")
x = 0
for path in paths:
    source = db.Layout()
    source.read(path)
    layout.dbu = source.dbu
    cell = layout.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    box = cell.bbox()
    row.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(5.0 / layout.dbu)

with tempfile.TemporaryDirectory() as folder:
    gds = os.path.join(folder, "picture.gds")
    layout.write(gds)
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    bounds = row.bbox()
    width = 700 if len(paths) == 1 else 1400
    height = 950 if len(paths) == 1 else max(200, round(width * bounds.height() / bounds.width()))
    if not view.save_image(png, width, height):
        sys.exit(f"could not write {png}")

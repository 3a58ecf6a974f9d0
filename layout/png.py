# ==============================================================================
# png.py   layout picture of drawn cells
# ==============================================================================

import os

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour
LAYERS = [
    (31, 0, 0x6a8fd0),   # NWell
    (1, 0, 0x3cb043),    # Activ
    (5, 0, 0xd03c3c),    # GatPoly
    (6, 0, 0x202020),    # Cont
    (8, 0, 0x4060ff),    # Metal1
    (10, 0, 0xc040c0),   # Metal2
    (30, 0, 0xe0a020),   # Metal3
    (50, 0, 0x20a0a0),   # Metal4
    (67, 0, 0xa02020),   # Metal5
]

# klayout -rd out=FILE -rd gds=A.gds,B.gds -rd size=WxH overrides these
target = globals().get("out", "doc/layout_sce.png")
width, height = (int(v) for v in globals().get("size", "1400x900").split("x"))
sources = globals().get("gds", "build/layout/presco_sce_core.gds,build/layout/presco_sce_amp.gds").split(",")

# cells side by side
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("presco_sce")
x = 0.0
for path in sources:
    part = db.Layout()
    part.read(path)
    source = part.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20.0

# picture
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview().cell = top
view.max_hier()
for number, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if number in (31, 1) else 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(target, width, height)
print("wrote", target, os.path.getsize(target), "bytes")

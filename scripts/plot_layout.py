import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

root = Path(__file__).resolve().parent.parent
layout = root / "build/layout/column.gds"
image = root / "doc/column_layout.png"
layer_properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawing layers only; implants, markers and labels clutter a small picture
shown = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)}

if not layout.exists():
    sys.exit(f"{layout} is missing; build the layout first")

# the column lies on its side so that the picture fits a page width
drawn = db.Layout()
drawn.read(str(layout))
column = drawn.top_cell()
turned = drawn.create_cell("column_turned")
turned.insert(db.DCellInstArray(column.cell_index(), db.DCplxTrans(1, 90, False, 0, 0)))

view = lay.LayoutView()
view.show_layout(drawn, True)
view.active_cellview().cell = turned
view.load_layer_props(str(layer_properties))
view.max_hier()

for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = turned.dbbox()
width = 3000
height = int(width * box.height() / box.width()) + 20
view.zoom_fit()
view.save_image_with_options(str(image), width, height, 0, 1, 0, db.DBox(), False)
print(f"wrote {image.relative_to(root)} ({image.stat().st_size // 1024} kB)")

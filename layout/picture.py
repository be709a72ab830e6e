# FDCCII layout picture

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "fdccii.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "fdccii_layout.png"
size = int(sys.argv[3]) if len(sys.argv) > 3 else 700

# draw the main layers only, in the kit's colours
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

print(f"drawing {gds.name}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(gds), True)
tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
if tech.exists():
    view.load_layer_props(str(tech))
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(size * box.height() / box.width())
view.save_image_with_options(str(png), size, height, 0, 0, 0, box, False)
print(f"wrote {png} ({png.stat().st_size // 1024} kB)")

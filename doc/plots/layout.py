# renders build/layout/lna_core.gds to doc/plots/lna_core.png with the kit's layer colours
# usage: $PYTHON_EXE doc/plots/layout.py GDS PNG
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# hide implants and markers so the devices and wiring read
hidden = {"nsdm", "psdm", "npc", "hvtp", "lvtn", "areaid", "prBndry", "pad", "rpm", "urpm", "cfom", "cli1m", "cmm"}
node = view.begin_layers()
while not node.at_end():
    name = node.current().name.lower()
    if any(word.lower() in name for word in hidden):
        node.current().visible = False
    node.next()

layout = view.cellview(index).layout()
box = layout.top_cell().dbbox()
view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
width = 1400
height = int(width * box.height() / box.width()) + 1
view.save_image(png, width, height)
print(f"{png}: {box.width():.1f} um by {box.height():.1f} um")

# Slice layout picture
# Generates doc/img/slice_layout.png from build/gds/slice.gds; run with klayout -zz -r.

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "build", "gds", "slice.gds")
PICTURE = os.path.join(ROOT, "doc", "img", "slice_layout.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 1600

# Open the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(LAYOUT, True)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()

# Size the picture to the cell's own aspect
box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width()))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
print(f"picture: {box.width():.1f} x {box.height():.1f} um into {os.path.relpath(PICTURE, ROOT)}")
view.save_image(PICTURE, WIDTH, height)

"""Layout picture"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the layout with the kit's layer properties
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()

# Size the picture to the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(100, int(width * box.height() / max(box.width(), 1e-9)))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height} px) from {gds}")

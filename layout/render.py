import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vcdl.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "plots/vcdl_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Twelve pixels a micrometre keeps every device readable and the file small.
box = view.active_cellview().cell.dbbox()
view.save_image(png, int(box.width() * 12), int(box.height() * 12))

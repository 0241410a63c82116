# generates doc/core_layout.png from build/layout/core.gds ($PYTHON_EXE layout/plot.py)
import os
import sys
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1200)

#!/usr/bin/env python3
# Renders build/gds/sh_mult.gds to docs/sh_mult_layout.png with KLayout (run with $PYTHON_EXE).
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sh_mult.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/sh_mult_layout.png"
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 520, 800)
print(f"plot.py: {png}")

#!/usr/bin/env python3
# Renders build/gds/sh_mult.gds to docs/sh_mult_layout.png with KLayout (run with $PYTHON_EXE).
import os
import sys
from pathlib import Path

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sh_mult.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/sh_mult_layout.png"
if not os.environ.get("PDK_ROOT"):
    sys.exit("plot.py: PDK_ROOT is not set: it must name the folder that holds sky130A")
properties = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not properties.is_file():
    sys.exit(f"plot.py: no layer properties at {properties}")
if not Path(gds).is_file():
    sys.exit(f"plot.py: no {gds}: run make gds first")

view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.load_layer_props(str(properties))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 520, 800)
print(f"plot.py: {png}")

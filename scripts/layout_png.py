# ============================================================================
# layout_png.py   picture of a GDS layout in the kit's layer colours
# ============================================================================
# python3 scripts/layout_png.py build/layout/servo_core.gds doc/servo_core_layout.png
# Needs KLayout's Python module (the machine's PYTHON_EXE has it).

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 640)

# ============================================================================
# lf_core_png.py    layout picture of lf_core for the datasheets
# ============================================================================
# klayout -zz -r flow/lf_core_png.py -rd gds=build/lf_core.gds -rd png=doc/lf_core.png
# KLayout runs its scripts in Python or Ruby only, so this one is Python.

import os
import sys

import klayout.db as db
import klayout.lay as lay

for name in ("gds", "png"):
    if name not in globals():
        sys.exit(f"lf_core_png.py: -rd {name}=... is missing")

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                      "tech", "sg13g2.lyp")
if not os.path.isfile(gds):
    sys.exit(f"lf_core_png.py: no layout at {gds}")
if not os.path.isfile(layers):
    sys.exit(f"lf_core_png.py: no layer properties at {layers}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 940)

if not os.path.isfile(png) or os.path.getsize(png) == 0:
    sys.exit(f"lf_core_png.py: no picture written to {png}")

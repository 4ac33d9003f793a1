# ============================================================================
# plot_layout.py: PNG of a drawn cell from its GDS
# ============================================================================
"""Render a GDS with the kit's layer colours.

    $PYTHON_EXE doc/plot_layout.py build/mag/balpfm_core.gds doc/balpfm_core.png
"""

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit(__doc__)
gds, png = sys.argv[1:]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.exists(layers):
    sys.exit(f"missing layer properties: {layers}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)

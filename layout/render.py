"""Generates the layout pictures doc/layout_{cell}.png from build/layout/{cell}.gds (after make layout).

Run from the project's root: $PYTHON_EXE layout/render.py, or klayout -zz -r layout/render.py.
"""

import os
import sys

try:
    import pya
except ImportError:
    import klayout.lay as pya

CELLS = ["hunil_phase_detector", "hunil_filter", "hunil_comparator"]
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1000


def render(cell):
    gds = f"build/layout/{cell}.gds"
    if not os.path.exists(gds):
        sys.exit(f"render: {gds} is missing, run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect ratio that of the cell
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(f"doc/layout_{cell}.png", WIDTH, min(height, 1400))


for name in CELLS:
    render(name)

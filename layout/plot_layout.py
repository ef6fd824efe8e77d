"""Generates the layout pictures in doc/ from the built GDS files.

Run with `klayout -zz -r layout/plot_layout.py` after `make layout`.
"""
import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = os.environ.get("PLOT_CELLS", "sense_amp column_mux").split()
SIZE = int(os.environ.get("PLOT_SIZE", "800"))

for cell in CELLS:
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    scale = SIZE / max(box.width(), box.height())
    target = os.environ.get("PLOT_DIR", "doc")
    view.save_image(f"{target}/{cell}_layout.png", round(box.width() * scale), round(box.height() * scale))

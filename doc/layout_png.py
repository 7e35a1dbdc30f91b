"""Draws doc/layout_CELL.png from build/layout/CELL.gds with the PDK's KLayout layer colours.

Run from the project root with $PYTHON_EXE (it has the klayout module): make layout_png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def draw(cell, width=640):
    view = lay.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds")
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(120, int(width * box.height() / box.width()))
    view.save_image(f"doc/layout_{cell}.png", width, height)
    print(f"doc/layout_{cell}.png: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        draw(name)

# ==============================================================================
# pictures.py    generator of the layout PNGs in doc/
# ==============================================================================
# Usage: $PYTHON_EXE layout/pictures.py build/layout doc
# Writes doc/alars_ladder.png and doc/alars_comparator.png from the GDS.

import os
import sys
from pathlib import Path

import klayout.lay as lay

CELLS = {"alars_ladder": (520, 1400), "alars_comparator": (700, 1400)}


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    for cell, (width, height) in CELLS.items():
        render(source / (cell + ".gds"), target / (cell + ".png"), width, height)


if __name__ == "__main__":
    main()

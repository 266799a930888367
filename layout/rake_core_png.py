"""Generates doc/rake_core_layout.png from build/layout/rake_core.gds.

Run with the Python that carries KLayout's module, after make layout:
    $PYTHON_EXE layout/rake_core_png.py
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("build/layout/rake_core.gds")
PNG = Path("doc/rake_core_layout.png")
SIZE = 900


def main():
    if not GDS.exists():
        print(f"{GDS} is missing; run make layout", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/klayout/tech/sky130A.lyp"
    if not layers.exists():
        print(f"{layers} is missing", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(PNG), SIZE, SIZE)
    return 0


if __name__ == "__main__":
    sys.exit(main())

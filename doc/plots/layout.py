"""Generates doc/pll_vco_layout.png from build/layout/pll_vco.gds (make layout), in the kit's colours.

Run it with $PYTHON_EXE, whose Python has the klayout module.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build/layout/pll_vco.gds"
PNG = ROOT / "doc/pll_vco_layout.png"

# diff, tap, poly, li1, metal1 to metal4 and the MIM's capm
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
WIDTH, HEIGHT = 1400, 640


def main():
    layers = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for path in (GDS, layers):
        if not path.is_file():
            sys.exit(f"layout.py: {path} is missing")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(layers))
    shown = 0
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        shown += node.visible
    if shown < len(SHOWN):
        sys.exit(f"layout.py: only {shown} of the {len(SHOWN)} layers are in {layers.name}")
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(PNG), WIDTH, HEIGHT)
    size = PNG.stat().st_size
    if size > 200_000:
        sys.exit(f"layout.py: {PNG.name} has {size} bytes, over 200 kB")
    print(f"wrote {PNG.relative_to(ROOT)} ({size} bytes)")


if __name__ == "__main__":
    main()

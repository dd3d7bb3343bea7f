"""Generates doc/ctle_layout.png, the drawn CTLE in the kit's layer colours, from build/gds/ctle.gds (make layout)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYOUT = ROOT / "build" / "gds" / "ctle.gds"
OUTPUT = ROOT / "doc" / "ctle_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Markers and implants hide the devices at this size.
HIDDEN = {(235, 4), (93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13), (64, 20)}


def main():
    if not LAYOUT.is_file():
        sys.exit(f"{LAYOUT} is missing: run make layout")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        if source in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(OUTPUT), 700, 1200)


if __name__ == "__main__":
    main()

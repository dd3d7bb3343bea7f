"""Generates doc/logic_layout.png, the routed logic from the stock flow's 6_final.gds (make logic-flow), in the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYOUT = ROOT / "build" / "flow" / "results" / "sky130hd" / "hibex_logic" / "base" / "6_final.gds"
OUTPUT = ROOT / "doc" / "logic_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Routing metal and the boundary; the cells' own layers are a grey blur at this size.
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}


def main():
    if not LAYOUT.is_file():
        sys.exit(f"{LAYOUT} is missing: run make logic-flow")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(OUTPUT), 900, 900)


if __name__ == "__main__":
    main()

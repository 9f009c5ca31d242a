import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "mdac1_core.gds")
OUT = os.path.join(ROOT, "doc", "mdac1_core_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# diffusion, poly, metals and the capacitor, so the floorplan stays readable
SHOWN = {(65, 20), (66, 20), (64, 20), (66, 44), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"no layout at {GDS}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    item = view.begin_layers()
    while not item.at_end():
        props = item.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        item.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(OUT, 900, 900)


if __name__ == "__main__":
    main()

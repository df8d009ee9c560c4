import os
import sys

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                      "tech", "sky130A.lyp")

# Drawn layers only: implants, markers and pin shapes would hide the devices.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (75, 20)}


def render(gds, png, width=900):
    if not os.path.exists(LAYERS):
        sys.exit(f"plot: no layer properties at {LAYERS}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    layout = view.cellview(0).layout()
    for entry in view.each_layer():
        info = layout.get_info(entry.layer_index()) if entry.layer_index() >= 0 else None
        entry.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = layout.top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    cell = sys.argv[1] if len(sys.argv) > 1 else "dattap"
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", f"{cell}_layout.png")
    render(os.path.join(ROOT, "build", "gds", f"{cell}.gds"), out)

# ---------------------------------------------------------------------------
# plot.py  Datasheet picture of a drawn layout
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT     = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COLOURS  = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH    = 900
HEIGHT   = 520

# Implants and the poly-contact cut cover every device and hide the array.
HIDDEN   = {(93, 44), (94, 20), (95, 20)}


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    if COLOURS.exists():
        view.load_layer_props(str(COLOURS))
    view.max_hier()

    # drawn layers only, without implants
    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        layer.visible = key not in HIDDEN and layer.source_datatype in (20, 44)
        layer.transparent = False
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "ladder.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "figures" / "ladder.png"
    render(gds, png)

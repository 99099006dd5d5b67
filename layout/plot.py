# ------------------------------------------------------------------------------
# plot.py : PNG of the drawn preamplifier
# ------------------------------------------------------------------------------
# Writes doc/preamp_layout.png from build/gds/preamp.gds. Run with a Python that
# has the klayout module ($PYTHON_EXE).

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "preamp.gds"
PNG = ROOT / "doc" / "preamp_layout.png"

# layer, colour
LAYERS = [
    ((64, 18), 0x808080),   # deep n-well
    ((64, 20), 0xc0c0ff),   # n-well
    ((65, 20), 0x00c000),   # diffusion
    ((65, 44), 0x008000),   # tap
    ((66, 20), 0xff0000),   # poly
    ((67, 20), 0xffa0ff),   # local interconnect
    ((68, 20), 0x0000ff),   # metal 1
    ((69, 20), 0xff00ff),   # metal 2
    ((70, 20), 0x00c0c0),   # metal 3
    ((89, 44), 0xc08000),   # MIM
    ((71, 20), 0x804000),   # metal 4
]


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS))
    view.max_hier()
    for (layer, datatype), colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    view.save_image(str(PNG), 1600, 220)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

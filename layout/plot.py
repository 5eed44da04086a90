import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]


def draw(cell, width, height):
    gds, png = ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "doc" / f"{cell}_layout.png"
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(png), width, height)
    print(f"{png.relative_to(ROOT)}")


draw("pump", 900, 1070)
draw("filter", 1000, 820)
draw("pfd", 640, 600)

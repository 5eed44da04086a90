import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
CELL = globals().get("cell", "pump")  # klayout -rd cell=NAME
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
PNG = ROOT / "doc" / f"{CELL}_layout.png"
SIZE = {"pump": (900, 1070), "pfd": (640, 600)}

view = pya.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(str(PNG), *SIZE[CELL])
print(f"{PNG.relative_to(ROOT)}")

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "pump.gds"
PNG = ROOT / "doc" / "pump_layout.png"

view = pya.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(str(PNG), 900, 1070)
print(f"{PNG.relative_to(ROOT)}")

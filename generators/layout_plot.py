"""Writes a PNG of a flow run's routed layout: klayout -zz -r generators/layout_plot.py -rd run=RUN -rd out=FILE."""
import os
import re
from pathlib import Path

import pya

SIZE = 640

gds = Path(run) / "orfs" / "results" / "asap7" / "pufir_logic" / "base" / "6_final.gds"  # noqa: F821
if not gds.is_file():
    raise SystemExit(f"{gds} is missing: run make flow first")

view = pya.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(str(Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"))
view.max_hier()
view.set_config("text-visible", "false")

# metal layers alone, since the boundary and well layers cover the whole block
shown = re.compile(r"\bM[2-7] drawing")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = bool(shown.search(properties.name or properties.source_name or ""))
    layer.next()
view.zoom_fit()
view.save_image(out, SIZE, SIZE)  # noqa: F821
print(f"{out} from {gds}")  # noqa: F821

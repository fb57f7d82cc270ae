import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]
gds = ROOT / "build" / "gds" / "tgc.gds"
png = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "img" / "tgc_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(gds), True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
# drawing layers only; implants, markers and contacts clutter a small picture
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (68, 5), (69, 5), (70, 5), (71, 5), (68, 16), (69, 16), (70, 16)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(it, props)
    it.next()
view.max_hier()
view.zoom_fit()
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(png), 1300, 1000)

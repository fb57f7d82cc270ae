import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]

# picture size in pixels, about the cell's aspect
SIZES = {"lna_in": (1300, 400), "lna_core": (900, 1300), "tgc": (1300, 1000), "buf": (900, 620), "bias": (1300, 660), "tr_switch": (1300, 580),
         "rx_channel": (800, 1210)}

# drawing layers only; implants, markers and contacts clutter a small picture
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44),
         (68, 5), (69, 5), (70, 5), (71, 5), (68, 16), (69, 16), (70, 16)}


def draw(cell, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(ROOT / "build" / "gds" / f"{cell}.gds"), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), *SIZES[cell])


def main(cells):
    unknown = [cell for cell in cells if cell not in SIZES]
    if unknown:
        sys.exit(f"doc/img/layout.py: no drawn block {', '.join(unknown)}; drawn: {', '.join(SIZES)}")
    for cell in cells or SIZES:
        draw(cell, ROOT / "doc" / "img" / f"{cell}_layout.png")


if __name__ == "__main__":
    main(sys.argv[1:])

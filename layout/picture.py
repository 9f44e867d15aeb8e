"""Renders the drawn blocks in build/gds into doc/figures with the PDK's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("core", "output_buffer")
COLOURS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def render(block):
    gds, picture = ROOT / "build" / "gds" / f"{block}.gds", ROOT / "doc" / "figures" / f"{block}.png"
    for path in (gds, COLOURS):
        if not path.exists():
            sys.exit(f"{path} is missing: run make layout first, under a PDK_ROOT with sky130A")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(COLOURS))
    view.max_hier()

    # Implants, markers and cuts are hidden so the wiring reads.
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), 900, 900)
    print(picture)


def main():
    for block in BLOCKS:
        render(block)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Generates doc/vco_core_layout.png from build/gds/vco_core.gds; run with $PYTHON_EXE,
# whose klayout module renders the kit's layer colours without a display.
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "vco_core.gds"
PNG = ROOT / "doc" / "vco_core_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
CAPTION = (255, 0)
WIDTH = 900


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing; run make gds first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.5")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    box = top.dbbox()
    caption = f"{top.name}  {box.width():.1f} x {box.height():.1f} um = {box.width() * box.height():.0f} um2"
    note = layout.layer(CAPTION[0], CAPTION[1])
    top.shapes(note).insert(db.DText(caption, db.DTrans(box.left, box.bottom - 5)))
    view.show_layout(layout, True)
    view.max_hier()
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
        view.add_missing_layers()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN | {CAPTION}
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_box(db.DBox(box.left - 2, box.bottom - 9, box.right + 2, box.top + 2))
    height = round(WIDTH * (box.height() + 11) / (box.width() + 4))
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), WIDTH, height)
    print(f"{PNG.relative_to(ROOT)}: {caption}")


if __name__ == "__main__":
    main()

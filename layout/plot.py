#!/usr/bin/env python3
"""Picture of the drawn csa core: doc/csa_layout.png from build/layout/csa.gds (make layout first).

The port labels are the GDS's own texts; the title gives the cell's size as read from the file.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/csa.gds"
PNG = ROOT / "doc/csa_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# layers left out of the picture, so that the wiring stays readable: contacts, vias, implants,
# thick oxide, the kit's marker and text layers
HIDDEN = {(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (129, 0), (14, 0), (44, 0), (32, 0),
          (51, 0), (52, 0), (63, 0), (40, 0), (28, 0), (111, 0), (24, 0)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS.relative_to(ROOT)} is missing: run make layout first")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    box = top.dbbox()
    # the title, on a layer of its own above the cell
    title = layout.layer(250, 0)
    height = box.height() * 0.035
    top.shapes(title).insert(db.DText(f"{top.name}: {box.width():.1f} x {box.height():.1f} um, "
                                      f"{box.width() * box.height():.0f} um2", box.left, box.top + height * 0.6))
    path = ROOT / "build/layout/plot.gds"
    layout.write(str(path))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", f"{height * 0.6:.2f}")
    view.set_config("text-color", "#000000")
    view.load_layout(str(path), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    view.add_missing_layers()
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    margin = box.width() * 0.04
    view.zoom_box(db.DBox(box.left - 2, box.bottom - 2, box.right + margin, box.top + height * 2.5))
    view.save_image(str(PNG), 1200, int(1200 * (box.height() + height * 2.5 + 2) / (box.width() + margin + 2)))
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

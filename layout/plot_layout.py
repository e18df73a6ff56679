"""Render the drawn CDAC core to doc/plots/boule_cdac_layout.png with KLayout."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "boule_cdac.gds"
OUTPUT = ROOT / "doc" / "plots" / "boule_cdac_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (69, 44)}
CAPTION_LAYER = (255, 0)
WIDTH, HEIGHT = 1400, 560


def main():
    if not GDS.exists():
        sys.exit(f"{GDS.relative_to(ROOT)} is missing: run 'make layout'")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.set_config("apply-text-trans", "true")
    index = view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    layout = view.cellview(index).layout()
    top = layout.top_cell()

    # CAPTION
    # Drawn into the view only, so the GDS stays as the script wrote it.
    box = top.dbbox()
    caption = layout.layer(*CAPTION_LAYER)
    text = "boule_cdac as drawn by layout/boule_cdac.py (layout, not extracted): P half left, N half right"
    top.shapes(caption).insert(db.DText(text, db.DTrans(box.left, box.bottom - 2.5)))
    view.add_missing_layers()

    for layer in view.each_layer():
        shown = (layer.source_layer, layer.source_datatype) in SHOWN or (layer.source_layer, layer.source_datatype) == CAPTION_LAYER
        layer.visible = shown
        if (layer.source_layer, layer.source_datatype) == CAPTION_LAYER:
            layer.frame_color = layer.fill_color = 0x000000
    view.max_hier()
    view.zoom_box(db.DBox(box.left - 1, box.bottom - 4, box.right + 1, box.top + 1))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(OUTPUT), WIDTH, HEIGHT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}, {OUTPUT.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

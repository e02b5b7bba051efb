# Renders build/layout/CELL.gds to doc/img/CELL_layout.png with KLayout's Python module
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = sys.argv[1:] or ["comp2", "resamp"]

# GDS layer, fill colour, pattern (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ((64, 20), 0xd0d0a0, 1),
    ((65, 20), 0x30a030, 0),
    ((66, 20), 0xd03030, 0),
    ((67, 20), 0x9060c0, 5),
    ((68, 20), 0x3070e0, 5),
    ((69, 20), 0xe0a020, 5),
    ((70, 20), 0x20b0b0, 5),
    ((71, 20), 0x808080, 5),
    ((89, 44), 0xc05090, 1),
]

for cell in CELLS:
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / "img" / f"{cell}_layout.png"
    if not gds.exists():
        sys.exit(f"{gds} is missing: run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    for (layer, datatype), colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 800, 840)
    print(f"wrote {png.relative_to(ROOT)}")

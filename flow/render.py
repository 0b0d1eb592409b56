import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
FINAL = ROOT / "build" / "flow" / "results" / "sky130hd" / "zcd_test" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "layout_zcd_test.png"
SIDE = 600

# Routing layers only, so the picture shows the placement and the wiring and not the cells' insides
LAYERS = [
    ("li1", 67, 20, "#9e9e9e"),
    ("met1", 68, 20, "#3f51b5"),
    ("met2", 69, 20, "#e91e63"),
    ("met3", 70, 20, "#4caf50"),
    ("met4", 71, 20, "#ff9800"),
    ("met5", 72, 20, "#00bcd4"),
]


def main():
    if not FINAL.is_file():
        print(f"render: {FINAL} not found, run make flow first", file=sys.stderr)
        return 1

    layout = db.Layout()
    layout.read(str(FINAL))
    box = layout.top_cell().dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(FINAL), False)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PNG), SIDE, SIDE, 0, 0, 0, box, False)
    print(f"{PNG} ({PNG.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

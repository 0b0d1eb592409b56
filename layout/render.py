import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LONG_SIDE = 900
MARGIN = 0.03


def layer_properties():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    return path if path.is_file() else None


def render(gds, out_dir, lyp):
    if not gds.is_file():
        raise RuntimeError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuntimeError(f"{gds}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{gds}: expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise RuntimeError(f"{gds}: top cell {tops[0].name} is empty")

    # PIXEL SIZE FROM THE CELL'S ASPECT
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    scale = LONG_SIDE / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))

    # DRAW
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    if lyp is not None:
        view.load_layer_props(str(lyp))
    view.max_hier()

    png = out_dir / f"layout_{gds.stem}.png"
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    return png


def main():
    parser = argparse.ArgumentParser(description="Write one PNG of each GDS, with the kit's layer colours")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("gds", type=Path, nargs="+")
    args = parser.parse_args()

    lyp = layer_properties()
    if lyp is None:
        print("render: sky130A.lyp not found under $PDK_ROOT, default colours used", file=sys.stderr)
    args.out.mkdir(parents=True, exist_ok=True)

    failed = 0
    for gds in args.gds:
        try:
            png = render(gds, args.out, lyp)
        except RuntimeError as error:
            print(f"render: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{png} ({png.stat().st_size // 1024} kB)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HIDDEN = {(189, 4), (8, 25), (128, 0), (52, 0), (14, 0), (7, 0), (28, 0), (44, 0), (111, 0)}  # markers and implants


def main():
    parser = argparse.ArgumentParser(description="Plot a GDS top cell to a PNG with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()

    layer_file = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for path in (args.gds, layer_file):
        if not path.is_file():
            sys.exit(f"{path}: no such file")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layer_file))
    view.add_missing_layers()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layout = view.cellview(0).layout()
    used = {(info.layer, info.datatype) for info in layout.layer_infos()}
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in used and key not in HIDDEN
        view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = max(200, round(args.width * box.height() / max(box.width(), 1e-3)))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), args.width, height, 0, 0, 0, db.DBox(), False)
    if not args.png.is_file():
        sys.exit(f"{args.png}: not written")
    print(f"{args.png}: {args.width} x {height} px, {args.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

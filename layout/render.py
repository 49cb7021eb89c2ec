# Layout picture

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom to top
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]


def main():
    if len(sys.argv) not in (3, 5):
        sys.exit("usage: render.py LAYOUT.gds PICTURE.png [WIDTH HEIGHT]")
    layout_path, picture_path = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        width, height = (int(size) for size in sys.argv[3:5]) if len(sys.argv) == 5 else (1400, 320)
    except ValueError:
        sys.exit(f"error: the picture size must be two whole numbers of pixels, not {sys.argv[3:5]}")
    if not layout_path.is_file():
        sys.exit(f"error: no layout at {layout_path}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("error: PDK_ROOT is not set")
    properties = Path(pdk_root) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"error: no layer properties at {properties}")

    # load the layout with the kit's colours
    print(f"rendering {layout_path}")
    view = lay.LayoutView()
    view.load_layout(str(layout_path), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # hide every layer but the drawing layers above
    shown = set(SHOWN)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    picture_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture_path), width, height)
    print(f"wrote {picture_path} ({picture_path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()

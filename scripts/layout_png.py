import os
import sys

import klayout.db as db
import klayout.lay as lay

# Draws each built layout into a small PNG with the kit's layer colours.
# Usage: layout_png.py OUT_FOLDER GDS [GDS ...]

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 640
TALLEST = 800


def draw(gds, out):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    # A tall cell keeps the height and gives up width, so its picture stays small.
    width = WIDTH
    height = max(160, int(width * box.height() / box.width()) + 40)
    if height > TALLEST:
        height = TALLEST
        width = max(160, int((height - 40) * box.width() / box.height()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(out, width, height)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: layout_png.py OUT_FOLDER GDS [GDS ...]")
    folder = sys.argv[1]
    for gds in sys.argv[2:]:
        if not os.path.exists(gds):
            sys.exit(f"layout_png: {gds} is missing")
        name = os.path.splitext(os.path.basename(gds))[0]
        out = os.path.join(folder, f"layout_{name}.png")
        draw(gds, out)
        print(f"layout_png: wrote {out}")


if __name__ == "__main__":
    main()

"""Render a GDS to a PNG with the kit's layer colours: python3 layout/render.py GDS PNG [WIDTH [X1 Y1 X2 Y2]]"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4, 8):
        sys.exit("usage: render.py GDS PNG [WIDTH [X1 Y1 X2 Y2]]")
    gds, png = sys.argv[1:3]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    if len(sys.argv) == 8:
        view.zoom_box(db.DBox(*map(float, sys.argv[4:8])))
    else:
        view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()

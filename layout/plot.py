import os
import sys

import klayout.lay as lay


def plot(gds, png, width=900):
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)
    if not os.path.getsize(png):
        raise SystemExit(f"empty image at {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds IMAGE.png")
    plot(sys.argv[1], sys.argv[2])

"""Stico core layout plot"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_core.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"plot_core: no layout at {gds}")

    # load the layout with the kit's colours, top cell only
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # write a small image for the documents
    view.save_image(png, 1200, 800)
    print(f"plot_core: wrote {png}")


if __name__ == "__main__":
    main()

"""Decimator layout plot"""

# Generator of doc/stico_sinc2_layout.png, from the routed decimator of `make flow`:
#   $PYTHON_EXE flow/plot_layout.py build/flow/results/ihp-sg13g2/stico_sinc2/base/6_final.gds doc/stico_sinc2_layout.png

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE_PX = 600


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout at {gds}")

    # load the routed block with the kit's colours, cells opened
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # write a small image for the datasheet
    view.save_image(png, SIZE_PX, SIZE_PX)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    main()

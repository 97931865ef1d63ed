"""Layout plot"""

# Generator of the leaves' plots and doc/stico_sinc2_layout.png:
#   $PYTHON_EXE layout/plot_layout.py build/layout/stico_core.gds doc/stico_core_layout.png 1200 800
#   $PYTHON_EXE layout/plot_layout.py build/layout/stico_bias.gds doc/stico_bias_layout.png 450 1000
#   $PYTHON_EXE layout/plot_layout.py build/layout/stico_conveyor.gds doc/stico_conveyor_layout.png 1200 380
#   $PYTHON_EXE layout/plot_layout.py build/layout/stico_comparator.gds doc/stico_comparator_layout.png 1200 220
#   $PYTHON_EXE layout/plot_layout.py build/flow/results/ihp-sg13g2/stico_sinc2/base/6_final.gds \
#       doc/stico_sinc2_layout.png 600 600

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png WIDTH HEIGHT")
    gds, png = sys.argv[1:3]
    width, height = int(sys.argv[3]), int(sys.argv[4])
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout at {gds}")

    # load the layout with the kit's colours, every level open
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # write a small image for the documents
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    main()

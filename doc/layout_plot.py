#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_plot.py  picture of the drawn core
# ---------------------------------------------------------------------------
"""Render the core's GDS to a small PNG for the datasheet.

    $PYTHON_EXE doc/layout_plot.py build/layout/surslice_core.gds doc/surslice_core.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1400
HEIGHT = 260


def render(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"layout_plot: no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"layout_plot: nothing written to {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py LAYOUT.gds OUT.png")
    render(sys.argv[1], sys.argv[2])

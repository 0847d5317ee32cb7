# Picture of the drawn TDC core for doc/img, run by `make layout-plot` in KLayout's Python:
#   klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG
import os
import sys

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
for path in (gds, layers):  # noqa: F821 (given by -rd)
    if not os.path.isfile(path):
        sys.exit(f"layout-plot: no {path}")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)  # noqa: F821
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 560, 1160)  # noqa: F821

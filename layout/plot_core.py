# ============================================================================
# plot_core.py: generates docs/core_layout.png from the core GDS
# ============================================================================

import os
import pya

GDS = os.environ.get("CORE_GDS", "build/gds/core.gds")
PNG = os.environ.get("CORE_PNG", "docs/core_layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp")

HEIGHT = 1000                                # pixels

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
extent = view.cellview(0).layout().top_cell().dbbox()
view.save_image(PNG, round(HEIGHT * extent.width() / extent.height()), HEIGHT)

import os

import pya

# LAYOUT PICTURE
# Writes doc/amrel_core_layout.png from build/gds/amrel_core.gds, with the kit's layer colours.
view = pya.LayoutView()
view.load_layout("build/gds/amrel_core.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("cell-box-visible", "false")
view.set_config("grid-visible", "false")
view.save_image("doc/amrel_core_layout.png", 900, 800)

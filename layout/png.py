import os
import sys

import klayout.lay as lay

layout_path, picture_path = sys.argv[1], sys.argv[2]
if not os.path.isfile(layout_path):
    sys.exit(f"no layout at {layout_path}")

view = lay.LayoutView()
view.load_layout(layout_path, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(picture_path, 900, 800)

import os
import sys

import klayout.lay as lay

cell = sys.argv[1]
view = lay.LayoutView()
view.load_layout(f"build/gds/{cell}.gds")
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(f"doc/{cell}_layout.png", 640, 800)

#!/usr/bin/env python3
# ============================================================================
# plot.py : picture of the drawn core
# ============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH  = 560
MARGIN = 2.0

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(MARGIN, MARGIN)
view.zoom_box(box)
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))

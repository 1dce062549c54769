# Generates doc/lc_core.png from build/layout/lc_core.gds: $PYTHON_EXE layout/plot.py build/layout/lc_core.gds doc/lc_core.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# The column is drawn along y; it is turned by 90 degrees so that the picture is wide.
layout = db.Layout()
layout.read(source)
core = layout.top_cell()
turned = layout.create_cell("lc_core_turned")
turned.insert(db.CellInstArray(core.cell_index(), db.Trans(db.Trans.R90)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview().cell = turned
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1800, 140)

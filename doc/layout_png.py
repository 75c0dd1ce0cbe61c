# Layout picture for the datasheet
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
cell = sys.argv[3] if len(sys.argv) > 3 else "resonator"
width = int(sys.argv[4]) if len(sys.argv) > 4 else 1200

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, 0)
props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(props):
    view.load_layer_props(props)
view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()

# Render and save
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"layout_png: wrote {png}, {width} by {height}")

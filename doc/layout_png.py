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
top = view.active_cellview().layout().cell(cell)
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")

# Render the cell's own extent and save
box = top.dbbox().enlarged(5, 5)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"layout_png: wrote {png}, {width} by {height}")

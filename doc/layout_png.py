# Column layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gelcol_column.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/gelcol_column.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Turn the column on its side, comparator on the left
print(f"reading {gds}")
layout = db.Layout()
layout.read(gds)
column = layout.cell("gelcol_column")
view_cell = layout.create_cell("column_view")
view_cell.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270, 0, 0)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview().cell = view_cell
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Leave the fill and marker layers out of the picture
for node in view.each_layer():
    name = f"{node.source} {node.name}"
    if any(word in name for word in ("Fil", "Nofill", "TEXT", "PR_boundary")):
        node.visible = False

view.save_image(png, 1600, 180)
print(f"wrote {png}")

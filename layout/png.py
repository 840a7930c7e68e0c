import os
import pya

# turned a quarter so the tall column fits a page, the array on the right
layout = pya.Layout()
layout.read("build/gds/column.gds")
column = layout.cell("column")
sheet = layout.create_cell("sheet")
sheet.insert(pya.DCellInstArray(column.cell_index(), pya.DTrans(pya.DTrans.R270, pya.DVector(0, 0))))

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.select_cell(sheet.cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image("doc/column_layout.png", 3000, 140)

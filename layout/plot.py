import os
import sys

import klayout.db as db
import klayout.lay as lay

PARTS = ["ota1", "cmfb", "int1_switches", "int1_cs", "int1_ci"]


def main(folder, image):
    layout = db.Layout()
    top = layout.create_cell("int1_parts")
    x = 0
    for name in PARTS:
        part = db.Layout()
        part.read(os.path.join(folder, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + 10
    merged = os.path.join(folder, "int1_parts.gds")
    layout.write(merged)

    view = lay.LayoutView()
    view.load_layout(merged)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(image, 1400, 420)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

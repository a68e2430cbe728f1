import os
import sys

import klayout.lay as lay


def main(gds, image):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = 1600
    width = max(320, round(height * box.width() / box.height()))
    view.save_image(image, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

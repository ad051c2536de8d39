import os
import sys

import klayout.lay as lay

HEIGHT = 1000
MARGIN = 0.05


def draw(gds, png):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("PDK_ROOT is not set")
    if not os.path.isfile(gds):
        sys.exit(f"{gds} does not exist, run make layout first")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(kit, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(MARGIN * box.height())
    width = round(HEIGHT * box.width() / box.height())
    view.save_image_with_options(png, width, HEIGHT, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py GDS PNG")
    draw(sys.argv[1], sys.argv[2])

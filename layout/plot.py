"""Plot of the drawn dfe_core, rendered by KLayout with the PDK's layer colours."""

import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1100)
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# keep the aspect of the block
box = view.cellview(0).layout().top_cell().dbbox()
height = int(args.width * box.height() / box.width())
view.zoom_box(box.enlarged(2, 2))
view.save_image(args.png, args.width, height)

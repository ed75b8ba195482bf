# ==============================================================================
#  layout_plot.py  --  picture of a GDS in the kit's colours
# ==============================================================================

# Usage: layout_plot.py IN.gds OUT.png [--width PIXELS]
# KLayout's own LayoutView draws the kit's layer properties. Marker and
# implant layers that would hide the metal are left out.

import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1600)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(args.gds, True)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
hidden = {(63, 0), (26, 0), (51, 0), (111, 0), (40, 0), (14, 0), (7, 21), (1, 20)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
height = max(200, int(args.width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(args.png, args.width, height)
print(f"wrote {args.png} ({args.width} x {height})")

#!/usr/bin/env python3
# ==============================================================================
#  ikal_core_layout.py  --  picture of the drawn core from its GDS
# ==============================================================================

import argparse
import os
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib.image

import plotting

# rendered larger than it is shown, so the picture is smoothed once
WIDTH_PX = 1000
PALETTE  = 128
# Marker and implant layers would hide the metal.
HIDDEN = {(63, 0), (26, 0), (51, 0), (111, 0), (40, 0), (14, 0), (7, 21), (1, 20)}


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    properties = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not properties.is_file():
        raise plotting.PlotError(f"no layer properties at {properties}")
    view.load_layer_props(str(properties))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        current = layer.current()
        if (current.source_layer, current.source_datatype) in HIDDEN:
            current.visible = False
            view.set_layer_properties(layer, current)
        layer.next()

    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    view.zoom_box(box.enlarged(2, 2))
    height = int(width * (box.height() + 4) / (box.width() + 4))
    view.save_image_with_options(str(png), width, height, 2, 2, 0, db.DBox(), False)
    return top.name, box.width(), box.height()


def draw(arguments):
    gds = Path(arguments.gds)
    if not gds.is_file():
        raise plotting.PlotError(f"no layout at {gds}: run make layout")
    figure, (axis,) = plotting.figure()
    with tempfile.TemporaryDirectory() as folder:
        picture = Path(folder) / "layout.png"
        name, width_um, height_um = render(gds, picture, WIDTH_PX)
        axis.imshow(matplotlib.image.imread(picture), interpolation="antialiased")
    axis.set_axis_off()
    plotting.finish(figure, f"IKAL {name} layout, {width_um:.0f} x {height_um:.0f} um",
                    f"Drawn core from {gds} (make layout), drawn with the kit's KLayout layer colours",
                    arguments.png, colours=PALETTE)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Picture of the drawn core in the kit's colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args()
    raise SystemExit(plotting.main(lambda: draw(arguments)))

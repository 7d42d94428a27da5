# bolsterhold core layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PICTURES = [("bh_hold", "core_layout.png", 600, 1100), ("bh_bootsw", "bootsw_layout.png", 600, 1000)]
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def picture(gds, png, width, height):
    # Load the drawn cell with the kit's layer colours.
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    # Show the drawn layers that tell the floorplan, each filled.
    shown = {"65/20", "66/20", "68/20", "69/20", "70/20", "71/20", "89/44"}
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = f"{props.source_layer}/{props.source_datatype}" in shown
        props.dither_pattern = 0 if props.source_layer in (71, 89) else 2
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # Write the picture; it is generated, so edit this script rather than the PNG.
    view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)
    print(f"plot: wrote {os.path.relpath(png, ROOT)}, {os.path.getsize(png)} bytes")


def main():
    for cell, name, width, height in PICTURES:
        picture(os.path.join(ROOT, "build", "layout", cell + ".gds"), os.path.join(ROOT, "doc", name),
                width, height)


if __name__ == "__main__":
    sys.exit(main())

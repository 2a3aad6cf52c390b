"""Draws a GDS cell to a PNG with the kit's layer colours (make layout-png)."""
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py CELL.gds OUT.png WIDTH_PX")
    gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no {gds}")
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()

    # drawn layers only: wells, diffusion, poly, interconnect and the MIM
    shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
             (71, 20), (72, 20), (89, 44)}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        view.set_layer_properties(it, node)
        it.next()

    box = view.cellview(0).cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()

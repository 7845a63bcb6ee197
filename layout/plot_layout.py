"""Draw the line's layout from its built GDS into a small PNG (KLayout's Python module)."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# drawing layers shown: wells, diffusion, poly, local interconnect and metals 1 to 3
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (94, 20), (95, 20)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="build/layout/dll_line.gds")
    parser.add_argument("-o", "--output", default="doc/plots/line_layout.png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                       "tech", "sky130A.lyp"))
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    view.max_hier()

    # only the drawing layers above, so the plan stays readable at this size
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(it, node)
        it.next()

    box = top.dbbox()
    height = int(args.width * box.height() / box.width()) + 40
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(args.output, args.width, height)


if __name__ == "__main__":
    main()

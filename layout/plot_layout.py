"""Draw a GDS's top cell to a small PNG with KLayout's LayoutView, headless, with the kit's layer colours.

$PYTHON_EXE layout/plot_layout.py build/layout/rfsw_core.gds doc/rfsw_core_layout.png [--width 1600] [--box x1,y1,x2,y2]
"""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
# the layers worth seeing, bottom to top; the rest (implants, markers, texts) are hidden
SHOWN = [(31, 0), (32, 0), (1, 0), (14, 0), (5, 0), (128, 0), (6, 0), (8, 0), (19, 0), (10, 0), (30, 0), (50, 0),
         (67, 0), (36, 0), (126, 0), (134, 0)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--box", help="x1,y1,x2,y2 in um (default: the whole cell)")
    parser.add_argument("--texts", action="store_true", help="show the labels too")
    args = parser.parse_args()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if args.texts else "false")
    view.set_config("default-text-size", "2.5")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "false")
    view.load_layout(args.gds, True)
    view.max_hier()
    lyp = os.path.join(KIT, "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        if args.texts and node.source_datatype == 25 and node.source_layer in (30, 50, 134):
            node.visible = True
        it.next()
    top = view.cellview(0).cell
    bbox = top.dbbox() if not args.box else db.DBox(*map(float, args.box.split(",")))
    height = max(200, int(args.width * bbox.height() / bbox.width()) + 40)
    view.zoom_box(bbox.enlarged(bbox.width() * 0.01, bbox.width() * 0.01))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} px, {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()

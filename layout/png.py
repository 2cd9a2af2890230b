import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: png.py LAYOUT.gds LAYERS.lyp OUT.png")
    source, layers, target = sys.argv[1:]

    view = lay.LayoutView()
    view.load_layout(source, 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    # The picture keeps the cell's own proportions, with a small margin.
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(4, 4)
    width = 1600
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(target, width, height)
    print(f"png.py: {target} ({width} x {height})")


main()

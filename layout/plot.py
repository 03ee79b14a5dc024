"""Picture of a drawn cell from its GDS, in the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py CELL.gds PICTURE.png")
    gds, picture = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: no layout at {gds}")
    colours = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 900, 900)
    print(f"plot.py: wrote {picture}")


if __name__ == "__main__":
    main()

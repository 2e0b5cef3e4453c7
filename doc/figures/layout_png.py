# ------------------------------------------------------------------------------
# doc/figures/layout_png.py       PNG of a built cell's layout
# ------------------------------------------------------------------------------

import argparse

import klayout.lay as klay

from drosh.kit import Kit


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args()

    properties = Kit.find("sky130A").root / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()

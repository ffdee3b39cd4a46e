# Routed layout picture
# $PYTHON_EXE flow/plot_layout.py GDS LYP PNG
import sys

import klayout.lay as lay

# M1 to M5 over the cell outlines; wells, diffusion and the upper grid would hide the routing.
COLOURS = {
    "100/0": 0x505050,   # cell outlines
    "235/5": 0x909090,   # die
    "19/0": 0x606080,    # M1
    "20/0": 0x3070ff,    # M2
    "30/0": 0x30c050,    # M3
    "40/0": 0xff4040,    # M4
    "50/0": 0xffd020,    # M5
}
OUTLINES = {"100/0", "235/5"}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS LYP PNG")
    gds, lyp, png = sys.argv[1:]

    # Load the routed cell
    print(f"plot_layout: reading {gds}", file=sys.stderr)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#000000")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # Keep the routing layers
    shown = 0
    for layer in view.each_layer():
        key = layer.source.split("@")[0]
        layer.visible = key in COLOURS
        if layer.visible:
            layer.fill_color = layer.frame_color = COLOURS[key]
            layer.dither_pattern = 1 if key in OUTLINES else 0
            shown += 1
    if shown != len(COLOURS):
        sys.exit(f"plot_layout: {shown} of {len(COLOURS)} layers found in {lyp}")

    print(f"plot_layout: writing {png}", file=sys.stderr)
    view.save_image(png, 640, 640)


if __name__ == "__main__":
    main()

# Layout plot

import os
import sys

import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (31, 0), (128, 0), (36, 0), (126, 0)}


def main():
    gds, png = sys.argv[1:3]
    width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 4 else (1200, 280)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds)
    props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(props)

    # show the devices, metals and wells only
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()

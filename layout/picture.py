"""Layout picture"""

import os
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 640

    # Load the layout with the kit's layer colours
    print(f"picture: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Keep the aspect of the cell
    box = view.active_cellview().cell.bbox()
    height = max(1, round(width * box.height() / max(1, box.width())))
    print(f"picture: writing {png}, {width} x {height} pixels")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()

import os
import sys

import klayout.lay as lay

# PNG views of the drawn cells, in the kit's layer colours.
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                          "libs.tech", "klayout", "tech", "sky130A.lyp")
# Pixels across each view
WIDTHS = {"mixer_core": 900, "dac_array": 900, "lo_divider": 600}


def picture(gds, png, width):
    if not os.path.isfile(gds):
        raise SystemExit(f"picture: no layout {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    if os.path.isfile(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)


def main():
    gds_folder, png_folder = sys.argv[1], sys.argv[2]
    os.makedirs(png_folder, exist_ok=True)
    for cell, width in WIDTHS.items():
        picture(os.path.join(gds_folder, f"{cell}.gds"), os.path.join(png_folder, f"{cell}.png"), width)


if __name__ == "__main__":
    main()

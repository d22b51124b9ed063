import os
import sys

import klayout.lay as lay

CELLS = ["homir_arms", "homir_pair", "homir_switch"]
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# the arms are 400 um tall and 60 um wide, so they get a tall picture
SIZES = {"homir_arms": (360, 1200), "homir_pair": (1000, 560), "homir_switch": (800, 600)}
HIDDEN = {(235, 4), (81, 4)}


def plot(gds, png, size):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, *size)


def main(gds_folder, doc_folder):
    for cell in CELLS:
        gds = os.path.join(gds_folder, cell + ".gds")
        png = os.path.join(doc_folder, cell + ".png")
        plot(gds, png, SIZES[cell])
        print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(*(sys.argv[1:] or ["build/gds", "doc"]))

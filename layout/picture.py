# BOTAQ front-end picture

import os

import pya

LAYOUT = "build/layout/frontend.gds"
PICTURE = "doc/frontend.png"
WIDTH, HEIGHT = 1400, 640

# Layers drawn; cuts, markers and implants would only add noise at this scale
SHOWN = {
    (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0),
    (10, 25), (30, 25), (50, 25), (126, 25),
}


def main():
    view = pya.LayoutView()
    view.load_layout(LAYOUT, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()

    # Hide every layer that is not listed, and print labels in black
    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        layer.visible = key in SHOWN
        if layer.source_datatype == 25:
            layer.frame_color = 0x000000
            layer.fill_color = 0x000000
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(PICTURE, WIDTH, HEIGHT)
    print(f"picture: wrote {PICTURE}, {os.path.getsize(PICTURE) // 1024} kB")


main()

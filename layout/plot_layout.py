"""Draws a GDS into a PNG for the datasheet, with KLayout's Python module."""

import argparse

import klayout.db as db
import klayout.lay as lay

# layer and datatype, and colour: diffusion, poly, li, metal1 to metal4, the capacitor's plate
LAYERS = {
    (65, 20): 0x00CC00,
    (66, 20): 0xFF0000,
    (67, 20): 0x8888FF,
    (68, 20): 0x0000FF,
    (69, 20): 0xFF00FF,
    (70, 20): 0x00AAAA,
    (71, 20): 0xFF8800,
    (89, 44): 0x888800,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a GDS into a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=560)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        colour = LAYERS.get((properties.source_layer, properties.source_datatype))
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 5
            properties.transparent = True
        view.set_layer_properties(layer, properties)
        layer.next()

    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------
# picture.py  PNG plot of a drawn cell for the datasheet
# ----------------------------------------------------------------------
import argparse
import pathlib

import klayout.lay as lay

HIDDEN = {235, 81, 83}   # boundary, area marks, the kit cells' own text layer


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1600)
    options = parser.parse_args()
    if not pathlib.Path(options.gds).exists():
        raise SystemExit(f"picture: {options.gds} is not drawn yet")

    view = lay.LayoutView()
    view.load_layout(options.gds, True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        if properties.source_layer in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(options.png, options.width, options.height)
    print(f"{options.png}: {options.gds}")


if __name__ == "__main__":
    main()

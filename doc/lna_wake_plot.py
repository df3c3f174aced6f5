"""Picture of the routed sequencer, drawn by KLayout from the flow's GDS."""

import sys

import klayout.lay as lay

# lowest first; TopMetal1 and TopMetal2 carry only the power ring and stripes
LAYERS = [
    ("Activ", "1/0", 0x66BB6A, 0),
    ("GatPoly", "5/0", 0xE53935, 0),
    ("Metal1", "8/0", 0x1E88E5, 0),
    ("Metal2", "10/0", 0x8E24AA, 0),
    ("Metal3", "30/0", 0xFB8C00, 0),
    ("Metal4", "50/0", 0x6D4C41, 0),
    ("Metal5", "67/0", 0x00897B, 0),
    ("TopMetal1", "126/0", 0xFDD835, 5),
    ("TopMetal2", "134/0", 0x9E9E9E, 5),
]


def main(gds, out, size=640):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for name, source, colour, dither in LAYERS:
        layer = lay.LayerPropertiesNode()
        layer.name = name
        layer.source = f"{source}@1"
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = dither
        layer.transparent = True
        view.insert_layer(view.end_layers(), layer)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(out, size, size, 0, 0, 0, view.box(), False)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))

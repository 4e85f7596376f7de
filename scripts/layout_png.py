"""Render the built GDS of the oscillator group to a small PNG, with $PYTHON_EXE (klayout module).

usage: layout_png.py GDS PNG
"""
import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 layers drawn, bottom to top: (layer, datatype, colour)
LAYERS = [
    (31, 0, 0x4d7f3a),   # NWell
    (1, 0, 0x3a9a3a),    # Activ
    (5, 0, 0xc83232),    # GatPoly
    (128, 0, 0xe07070),  # PolyRes
    (8, 0, 0x2f5fd0),    # Metal1
    (10, 0, 0xb060d0),   # Metal2
    (30, 0, 0xd09030),   # Metal3
    (50, 0, 0x30b0b0),   # Metal4
    (67, 0, 0x9a9a30),   # Metal5
    (36, 0, 0xff80c0),   # MIM
    (126, 0, 0xe0c060),  # TopMetal1
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        # fill the routing metals lightly, so that wide straps read as wide and not as two lines
        props.dither_pattern = 0 if layer in (126, 67) else 2 if layer in (30, 50) else 1
        props.transparent = layer in (126, 67, 36)
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 900, 820, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

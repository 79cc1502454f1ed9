#!/usr/bin/env python3
"""A PNG of a GDS cell: its drawn layers, wells to top metal.

    python3 layout/plot_layout.py build/gds/sawxo_ota.gds docs/plots/sawxo_ota_layout.png [WIDTH]

Python needs the klayout package (LayoutView renders without a display).
"""

import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers, bottom up: (layer, datatype), colour, dither pattern (0 solid, 1 hollow).
SHOWN = [((31, 0), "#c8e6c9", 0),   # NWell
         ((1, 0), "#2e7d32", 0),    # Activ
         ((14, 0), "#fff59d", 1),   # pSD (outline)
         ((5, 0), "#d32f2f", 0),    # GatPoly
         ((8, 0), "#1565c0", 0),    # Metal1
         ((10, 0), "#8e24aa", 0),   # Metal2
         ((30, 0), "#ef6c00", 0),   # Metal3
         ((50, 0), "#00897b", 0),   # Metal4
         ((67, 0), "#6d4c41", 0),   # Metal5
         ((36, 0), "#9e9e9e", 0),   # MIM
         ((126, 0), "#fbc02d", 0)]  # TopMetal1


def render(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, pattern in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        props.transparent = pattern == 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1400)

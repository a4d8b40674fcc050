"""Layout pictures"""

import sys

import klayout.lay as lay

# Layers of the cells drawn from transistors: GDS layer, fill colour, frame colour and stipple
DEVICE_LAYERS = [
    ("64/20", 0xF0E6C8, 0xC8B48C, 0),  # nwell
    ("65/20", 0x8CC88C, 0x50A050, 0),  # diffusion and taps
    ("66/20", 0xD62728, 0xD62728, 0),  # poly gates
    ("68/20", 0x1F77B4, 0x1F77B4, 0),  # met1 stubs and rings
    ("69/20", 0xFF7F0E, 0xFF7F0E, 0),  # met2 tracks
    ("70/20", 0x9467BD, 0x9467BD, 5),  # met3 verticals
]

# Per cell: picture width in pixels and its layers; KLayout paints the last layer on top
CELLS = {
    "sq_cdac": (360, [
        ("68/20", 0xD62728, 0xD62728, 0),  # met1 lanes, buses and tap ring
        ("69/20", 0x2CA02C, 0x2CA02C, 0),  # met2 skirts, spines and risers
        ("70/20", 0xC8C8C8, 0xA0A0A0, 0),  # met3 bottom plates
        ("89/44", 0x505050, 0x505050, 0),  # capm top plates
        ("71/20", 0x1F77B4, 0x1F77B4, 5),  # met4 straps and headers
    ]),
    "sq_comparator": (300, DEVICE_LAYERS),
    "sq_clkbuf": (300, DEVICE_LAYERS),
    "sq_bootstrap": (300, [("64/18", 0xDCDCF0, 0xA0A0C8, 0)]  # deep n-well
                     + DEVICE_LAYERS[:-1]
                     + [("70/20", 0x9467BD, 0x9467BD, 5),  # met3 plates and risers
                        ("89/44", 0x505050, 0x505050, 0)]),  # capm top plates
    "sq_dacdrv256": (360, DEVICE_LAYERS),
}


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in CELLS:
        sys.exit(f"usage: layout_png.py {{{'|'.join(CELLS)}}} LAYOUT.gds OUT.png")
    cell, source, target = sys.argv[1:]
    width, layers = CELLS[cell]

    # Open the layout with no default layers
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, False)
    view.clear_layers()

    # Add the layers that show the cell's structure
    for layer, fill, frame, stipple in layers:
        properties = lay.LayerPropertiesNode()
        properties.source = layer
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)

    # Write the whole cell at the cell's width
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = int(round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(target, width, height)
    print(f"layout_png: {cell}, {width} x {height} pixels written to {target}")


if __name__ == "__main__":
    main()

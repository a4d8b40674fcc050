"""sq_cdac picture"""

import sys

import klayout.lay as lay

# GDS layer, fill colour, frame colour and stipple; KLayout paints the last one on top
LAYERS = [
    ("68/20", 0xD62728, 0xD62728, 0),  # met1 lanes, buses and tap ring
    ("69/20", 0x2CA02C, 0x2CA02C, 0),  # met2 skirts, spines and risers
    ("70/20", 0xC8C8C8, 0xA0A0A0, 0),  # met3 bottom plates
    ("89/44", 0x505050, 0x505050, 0),  # capm top plates
    ("71/20", 0x1F77B4, 0x1F77B4, 5),  # met4 straps and headers
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: sq_cdac_png.py LAYOUT.gds OUT.png")
    source, target = sys.argv[1:]

    # Open the layout with no default layers
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, False)
    view.clear_layers()

    # Add the layers that show the array's structure
    for layer, fill, frame, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = layer
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)

    # Write the whole cell at about 0.3 um a pixel
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    width = 360
    height = int(round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(target, width, height)
    print(f"sq_cdac_png: {width} x {height} pixels written to {target}")


if __name__ == "__main__":
    main()

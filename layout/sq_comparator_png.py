"""sq_comparator picture"""

import sys

import klayout.lay as lay

# GDS layer, fill colour, frame colour and stipple; KLayout paints the last one on top
LAYERS = [
    ("64/20", 0xF0E6C8, 0xC8B48C, 0),  # nwell
    ("65/20", 0x8CC88C, 0x50A050, 0),  # diffusion and taps
    ("66/20", 0xD62728, 0xD62728, 0),  # poly gates
    ("68/20", 0x1F77B4, 0x1F77B4, 0),  # met1 stubs and rings
    ("69/20", 0xFF7F0E, 0xFF7F0E, 0),  # met2 tracks
    ("70/20", 0x9467BD, 0x9467BD, 5),  # met3 verticals
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: sq_comparator_png.py LAYOUT.gds OUT.png")
    source, target = sys.argv[1:]

    # Open the layout with no default layers
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, False)
    view.clear_layers()

    # Add the layers that show the devices and the wiring
    for layer, fill, frame, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = layer
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)

    # Write the whole cell at about 0.15 um a pixel
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    width = 300
    height = int(round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(target, width, height)
    print(f"sq_comparator_png: {width} x {height} pixels written to {target}")


if __name__ == "__main__":
    main()

# DAC unit array picture

import sys

import klayout.db as db
import klayout.lay as lay

# Layer colours, drawn bottom to top
STYLE = [
    ((69, 20), 0x2060ff, 0),
    ((70, 20), 0x30a050, 1),
    ((89, 44), 0xf0a040, 2),
    ((70, 44), 0x202020, 0),
    ((71, 20), 0xc02090, 9),
]


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3")
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()

    # Show only the drawn layers, each with its own fill
    view.clear_layers()
    for (number, datatype), colour, pattern in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    for number in (69, 71):
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/5@1"
        node.frame_color = 0x000000
        view.insert_layer(view.end_layers(), node)

    # Write the whole cell with a small margin
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"plot: wrote {png}, {width} x {height} pixels")


if __name__ == "__main__":
    plot(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dac_array.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/dac_array.png")

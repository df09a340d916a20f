# Fresma layout picture
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top, as (layer, datatype, colour)
LAYERS = [
    (64, 20, 0x9fc5e8),  # nwell
    (65, 20, 0x38b000),  # diff
    (65, 44, 0xc9a227),  # tap
    (66, 20, 0xd62828),  # poly
    (67, 20, 0x8d5fd3),  # li1
    (68, 20, 0x1f77b4),  # met1
    (69, 20, 0xe377c2),  # met2
    (70, 20, 0x17becf),  # met3
    (89, 44, 0x555555),  # capm
    (71, 20, 0xff7f0e),  # met4
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

    # Load the cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds)
    layout = view.cellview(index).layout()

    # Show only the listed layers
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect ratio of the cell
    box = view.cellview(index).cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    print(f"plot_layout: {box.width():.1f} x {box.height():.1f} um, {width} x {height} px")
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    main()

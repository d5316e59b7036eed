# Layout picture of the ring

import argparse
import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("nwell", 64, 20, "#c8c8ff"),
    ("diff", 65, 20, "#2ca02c"),
    ("poly", 66, 20, "#d62728"),
    ("li", 67, 20, "#9467bd"),
    ("met1", 68, 20, "#1f77b4"),
    ("met2", 69, 20, "#ff7f0e"),
    ("met3", 70, 20, "#17becf"),
    ("capm", 89, 44, "#8c564b"),
    ("met4", 71, 20, "#7f7f7f"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    # load the layout with one view per drawn layer
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect with the cell's
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    print(f"writing {args.output} ({box.width():.1f} x {box.height():.1f} um)")
    view.save_image(args.output, args.width, height)


if __name__ == "__main__":
    main()

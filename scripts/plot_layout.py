"""Draws a GDS cell to a small PNG: metals, vias, MIM and wells in fixed colours."""

import argparse

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 layer numbers, drawn back to front
LAYERS = [
    (31, 0, "#6b8e23", "NWell"),
    (32, 0, "#556b2f", "nBuLay"),
    (1, 0, "#2e8b57", "Activ"),
    (5, 0, "#b22222", "GatPoly"),
    (8, 0, "#1e90ff", "Metal1"),
    (10, 0, "#dda0dd", "Metal2"),
    (30, 0, "#20b2aa", "Metal3"),
    (50, 0, "#daa520", "Metal4"),
    (67, 0, "#cd853f", "Metal5"),
    (36, 0, "#ff6347", "MIM"),
    (126, 0, "#708090", "TopMetal1"),
    (134, 0, "#bdb76b", "TopMetal2"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(args.cell) if args.cell else layout.top_cell()
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for number, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(1.0))
    box = top.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-3)))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()

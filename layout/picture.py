import argparse
import os
import sys

import klayout.lay as lay

WIDTH = 2400                # pixels
MARGIN = 0.1                # share of the cell's shorter side kept free round it


def fail(message):
    sys.exit(f"picture.py: {message}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", required=True, help="KLayout layer properties (.lyp)")
    arguments = parser.parse_args()

    for path in (arguments.gds, arguments.layers):
        if not os.path.isfile(path):
            fail(f"no file {path}")

    # VIEW
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(arguments.gds, True)
    view.load_layer_props(arguments.layers)
    view.max_hier()

    cell = view.active_cellview().cell
    if cell is None:
        fail(f"{arguments.gds} has no top cell")
    box = cell.dbbox()
    if box.empty():
        fail(f"{cell.name} in {arguments.gds} is empty")

    # IMAGE
    # The cell is several times wider than high, so the height follows its
    # aspect ratio to avoid a picture that is mostly margin.
    margin = min(box.width(), box.height()) * MARGIN
    height = round(WIDTH * (box.height() + 2 * margin) / (box.width() + 2 * margin))
    view.zoom_box(box.enlarged(margin, margin))
    if os.path.exists(arguments.png):
        os.remove(arguments.png)
    view.save_image(arguments.png, WIDTH, height)
    if not os.path.isfile(arguments.png):
        fail(f"KLayout wrote no {arguments.png}")
    print(f"picture.py: {cell.name} drawn into {arguments.png}, {WIDTH} by {height} pixels")


if __name__ == "__main__":
    main()

# Layout picture of a GDS top cell

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
IMAGE_WIDTH = 1200
MARGIN = 0.05
BACKGROUND = "#ffffff"


class RenderError(Exception):
    pass


def report(text):
    print(f"render: {text}", file=sys.stderr, flush=True)


def layer_properties():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RenderError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = os.path.join(pdk_root, LAYER_PROPERTIES)
    if not os.path.isfile(path):
        raise RenderError(f"layer properties {path} are missing")
    return path


def top_cell(gds):
    if not os.path.isfile(gds):
        raise RenderError(f"GDS {gds} is missing")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise RenderError(f"GDS {gds} cannot be read: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RenderError(f"GDS {gds} has {len(tops)} top cells ({names}), expected exactly one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RenderError(f"top cell {tops[0].name} of {gds} is empty")
    return tops[0].name, box


def render(gds, png, lyp):
    name, box = top_cell(gds)
    report(f"top cell {name} spans {box.width():.3f} x {box.height():.3f} um")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.active_cellview_index = index
    view.cellview(index).cell_name = name
    view.load_layer_props(lyp)
    view.max_hier()

    # Fit the cell with a small margin
    margin = MARGIN * max(box.width(), box.height())
    target = box.enlarged(margin, margin)
    view.zoom_box(target)
    height = max(1, round(IMAGE_WIDTH * target.height() / target.width()))

    # Write the picture
    folder = os.path.dirname(os.path.abspath(png))
    os.makedirs(folder, exist_ok=True)
    view.save_image_with_options(png, IMAGE_WIDTH, height, 0, 2, 0, target, False)
    if not os.path.isfile(png):
        raise RenderError(f"KLayout wrote no picture to {png}")
    report(f"wrote {png} ({IMAGE_WIDTH} x {height} px)")


def main():
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS to a PNG with the SG13G2 layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args()
    try:
        render(arguments.gds, arguments.png, layer_properties())
    except RenderError as error:
        report(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

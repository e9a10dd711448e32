"""Generates the layout picture for the README and the datasheet."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
BACKGROUND = "#000000"
MARGIN = 0.03  # share of the cell size left around it

# Recognition and marker layers that carry no mask data
MARKERS = {
    40,   # Substrate
    51,   # HeatTrans
    52,   # HeatRes
    62,   # NoDRC
    63,   # TEXT
    99,   # Recog
    111,  # EXTBlock
    148,  # NoRCX
    160,  # NoMetFiller
    189,  # prBoundary
}
DRAWN = {0, 22}  # drawing and filler, the other purposes are hidden


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def pick_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            fail(f"no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        fail(f"expected one top cell, found {names}; choose one with --cell")
    return tops[0]


def hide_clutter(view):
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_layer in MARKERS or node.source_datatype not in DRAWN:
            node.visible = False
        layers.next()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw (default: the single top cell)")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        fail(f"no GDS file at {args.gds}")
    if not os.path.isfile(LAYER_PROPERTIES):
        fail(f"no layer properties at {LAYER_PROPERTIES}; check PDK_ROOT")
    if args.width < 100:
        fail("--width must be at least 100 pixels")

    # LOAD
    view = lay.LayoutView()
    try:
        index = view.load_layout(args.gds, True)
    except RuntimeError as error:
        fail(f"cannot read {args.gds}: {error}")
    cellview = view.cellview(index)
    cell = pick_cell(cellview.layout(), args.cell)
    cellview.cell = cell

    # STYLE
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layer_props(LAYER_PROPERTIES, index, True)
    hide_clutter(view)
    view.max_hier()

    # FRAME
    box = cell.dbbox()
    if box.empty():
        fail(f"cell {cell.name} is empty")
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = round(args.width * box.height() / box.width())

    # A tall cell is padded at the sides instead, so the picture is never taller than wide.
    height = min(max(height, 1), args.width)
    view.zoom_box(box)

    # SAVE
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)
    print(f"{args.png}: {cell.name}, {args.width} x {height} px, {os.path.getsize(args.png) / 1024:.0f} kB")


if __name__ == "__main__":
    main()

"""Draw doc/layout.png from the extracted GDS of every drawn cell (run with $PYTHON_EXE)."""
import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

# layer, datatype and colour of what a reader needs to follow the wiring
LAYERS = [
    ("nwell", 64, 20, 0xd0d0d0),
    ("diffusion", 65, 20, 0x3aa53a),
    ("tap", 65, 44, 0x7a5c2e),
    ("poly", 66, 20, 0xd02020),
    ("li", 67, 20, 0x9a50c8),
    ("metal1", 68, 20, 0x2060e0),
    ("metal2", 69, 20, 0xe09020),
    ("metal3", 70, 20, 0x20b0b0),
    ("mim", 89, 44, 0xe040a0),
    ("metal4", 71, 20, 0x806040),
]

CELLS = ["sespa_core", "sespa_bias", "sespa_gain", "sespa_phases"]
GAP = 10.0


def side_by_side(paths):
    """One layout with each cell's top placed left to right, bottoms aligned, in um."""
    combined = db.Layout()
    combined.dbu = 0.005
    top = combined.create_cell("sheet")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = combined.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        # the core is a tall stack of rows, so every cell is shown lying on its side
        turn = db.DCplxTrans(1, 90, False, 0, 0)
        turned = box.transformed(turn)
        place = db.DCplxTrans(1, 0, False, x - turned.left, -turned.bottom) * turn
        top.insert(db.DCellInstArray(cell.cell_index(), place))
        x += turned.width() + GAP
    return combined


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", nargs="+",
                        default=[f"build/extracted/{cell}.gds" for cell in CELLS])
    parser.add_argument("--out", default="doc/layout.png")
    parser.add_argument("--size", type=int, default=1600, help="pixels along the longer side")
    args = parser.parse_args()
    missing = [path for path in args.gds if not os.path.isfile(path)]
    if missing:
        sys.exit(f"no layout at {', '.join(missing)}; run make extract")

    with tempfile.TemporaryDirectory() as folder:
        sheet = os.path.join(folder, "sheet.gds")
        side_by_side(args.gds).write(sheet)
        view = lay.LayoutView()
        view.load_layout(sheet, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2 if name.startswith("metal") else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    scale = args.size / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(args.out, width, height)
    print(f"wrote {args.out} ({width} x {height} px)")


if __name__ == "__main__":
    main()

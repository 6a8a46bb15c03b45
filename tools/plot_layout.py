"""Draw doc/layout.png from the extracted GDS of sespa_core (run with $PYTHON_EXE)."""
import argparse
import os
import sys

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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/extracted/sespa_core.gds")
    parser.add_argument("--out", default="doc/layout.png")
    parser.add_argument("--size", type=int, default=1400, help="pixels along the longer side")
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}; run signoff extract signoff/sespa_core.toml sespa_core")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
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
    # the core is a tall stack of rows, so it is shown lying on its side
    layout = view.active_cellview().layout()
    layout.transform(db.ICplxTrans(1, 90, False, 0, 0))
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    scale = args.size / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(args.out, width, height)
    print(f"wrote {args.out} ({width} x {height} px)")


if __name__ == "__main__":
    main()

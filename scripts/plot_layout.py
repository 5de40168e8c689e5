#!/usr/bin/env python3
# Generates doc/plots/pd_layout.png from the GDS that `signoff extract signoff/pd.toml pd` writes.
"""Plot a drawn cell with the kit's layer colours."""

import argparse
import os
import sys

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("plot_layout: KLayout's Python module is missing (use $PYTHON_EXE)")

# Drawing layers shown, in the kit's numbering (layer, datatype)
SHOWN = {
    (1, 0),    # Activ
    (5, 0),    # GatPoly
    (6, 0),    # Cont
    (8, 0),    # Metal1
    (10, 0),   # Metal2
    (19, 0),   # Via1
    (29, 0),   # Via2
    (30, 0),   # Metal3
    (31, 0),   # NWell
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/extracted/pd.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/pd_layout.png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("plot_layout: PDK_ROOT is not set")
    lyp = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    for path in (args.gds, lyp):
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: {path} not found")

    # Load the cell and the kit's colours
    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    # Keep the drawing layers only
    shown = 0
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        shown += props.visible
        view.set_layer_properties(iterator, props)
        iterator.next()
    if shown == 0:
        sys.exit("plot_layout: none of the drawing layers is in the layer properties")

    # Write the picture with the cell's aspect
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.2, 0.2))
    view.save_image(args.png, args.width, height)
    size = os.path.getsize(args.png)
    print(f"plot_layout: wrote {args.png} ({args.width} x {height} px, {size // 1024} kB)")
    if size > 150 * 1024:
        sys.exit("plot_layout: the picture is over 150 kB, use a smaller --width")


if __name__ == "__main__":
    main()

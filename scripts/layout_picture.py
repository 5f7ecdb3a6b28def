"""Save a PNG of a drawn block from its GDS in build/layout, for the datasheet."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, as GDS layer and datatype. Fill, marker and text layers are left
# out because they hide the devices at this scale.
SHOWN = {
    (1, 0),    # Activ
    (5, 0),    # GatPoly
    (6, 0),    # Cont
    (8, 0),    # Metal1
    (10, 0),   # Metal2
    (30, 0),   # Metal3
    (50, 0),   # Metal4
    (67, 0),   # Metal5
    (36, 0),   # MIM
    (128, 0),  # PolyRes
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    layer_file = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"no layer properties at {layer_file}")

    for cell in args.cells:
        gds = os.path.join("build/layout", f"{cell}.gds")
        if not os.path.isfile(gds):
            sys.exit(f"{gds} is missing: run make layout first")
        view = lay.LayoutView()
        view.load_layout(gds)
        view.load_layer_props(layer_file)
        layout = view.cellview(0).layout()
        top = layout.cell(cell)
        if top is None:
            sys.exit(f"{gds} holds no cell {cell}")
        view.select_cell(top.cell_index(), 0)
        view.max_hier()

        shown = 0
        node = view.begin_layers()
        while not node.at_end():
            props = node.current()
            visible = (props.source_layer, props.source_datatype) in SHOWN
            props.visible = visible
            shown += visible
            view.set_layer_properties(node, props)
            node.next()
        if shown == 0:
            sys.exit("none of the layers shown is in the layer properties")

        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.zoom_fit()
        box = top.dbbox()
        height = max(1, round(args.width * box.height() / box.width()))
        os.makedirs(args.out, exist_ok=True)
        png = os.path.join(args.out, f"{cell}_layout.png")
        view.save_image(png, args.width, height)
        print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()

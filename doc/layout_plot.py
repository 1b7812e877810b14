"""Picture of the drawn core for the datasheet, from the GDS that make layout writes."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["pufra_inj", "pufra_sro", "pufra_trim", "pufra_dac"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds-dir", default="build/layout")
    parser.add_argument("--out", default="doc/layout.png")
    parser.add_argument("--width", type=int, default=1100)
    parser.add_argument("--height", type=int, default=700)
    parser.add_argument("--cell", help="one cell alone, for a close look")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="area in um, with --cell")
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    layer_properties = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # the leaves side by side in one layout, 10 um apart
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pufra_core_leaves")
    x = 0.0
    for name in [args.cell] if args.cell else CELLS:
        path = os.path.join(args.gds_dir, name + ".gds")
        if not os.path.exists(path):
            sys.exit(f"no GDS at {path}, run make layout first")
        source = db.Layout()
        source.read(path)
        cell = source.cell(name)
        if cell is None:
            sys.exit(f"{path} holds no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        shift = db.DCplxTrans() if args.cell else db.DCplxTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + 10.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.select_cell(top.cell_index(), index)
    if os.path.exists(layer_properties):
        view.load_layer_props(layer_properties)
    view.max_hier()
    if args.window:
        view.zoom_box(db.DBox(*args.window))
    else:
        view.zoom_fit()
    view.save_image(args.out, args.width, args.height)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# render_layout.py : PNG view of a built GDS
# ------------------------------------------------------------------------------

# Runs under the Python that carries KLayout's module ($PYTHON_EXE).

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="PNG view of a built GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=900)
    args = parser.parse_args()

    layers = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "ihp-sg13g2"),
                          "libs.tech/klayout/tech/sg13g2.lyp")
    for path in (args.gds, layers):
        if not os.path.isfile(path):
            sys.exit(f"render_layout: {path} is missing")

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"render_layout: {args.gds} holds no single top cell")
    box = top.dbbox()
    height = round(args.pixels * box.height() / box.width())

    # every level shown, no labels or grid, white ground
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.pixels, height)


if __name__ == "__main__":
    main()

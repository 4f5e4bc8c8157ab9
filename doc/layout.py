#!/usr/bin/env python3
"""Layout plot of the drawn ring for the datasheet: `make doc/img/ring_layout.png`."""

import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    layers = pathlib.Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "ihp-sg13g2") / "libs.tech/klayout/tech/sg13g2.lyp"
    if not pathlib.Path(args.gds).is_file():
        raise SystemExit(f"layout: no GDS at {args.gds}")
    if not layers.is_file():
        raise SystemExit(f"layout: no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()) + 40)
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()

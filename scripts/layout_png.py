#!/usr/bin/env python3
# Picture of the drawn core

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 400, 640


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tha_core.gds")
    picture = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/tha_core.png")
    if not gds.is_file():
        sys.exit(f"layout_png: no layout {gds}; run make layout first")
    colours = Path(os.environ.get("PDK_ROOT", "/nokit"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not colours.is_file():
        sys.exit(f"layout_png: no layer properties at {colours}")

    # Draw every layer in the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(picture), WIDTH, HEIGHT)
    print(f"layout_png: wrote {picture}, {picture.stat().st_size // 1024} kB", file=sys.stderr)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Core layout picture"""
import os
import sys

import klayout.lay as lay

# Generates doc/core.png from the drawn core; rerun `make core-png` after a layout change.
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Render small, so that the file stays under 200 kB
    view.save_image(png, 700, 800)
    print(f"core_png: {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()

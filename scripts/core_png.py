#!/usr/bin/env python3
"""Core layout picture"""
import os
import struct
import sys

import klayout.db as db
import klayout.lay as lay

# Generates doc/core.png from the drawn core; rerun `make core-png` after a layout change.
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 700
ZOOM = 38.0   # um either side of the pair block's centre


def render(view, box, height):
    view.zoom_box(box)
    return view.get_pixels(WIDTH, height).to_bytes()


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # Find the pair block, whose centre holds the bars' and the neutralization's crossings
    top = view.active_cellview().layout().top_cell()
    block = next(inst.dbbox() for inst in top.each_inst() if inst.cell.name == "pairs")
    middle = block.center()
    zoom = db.DBox(middle.x - ZOOM, block.bottom - 1.0, middle.x + ZOOM, block.top + 1.0)

    # Stack the crossing's close-up over the whole core
    view.zoom_fit()
    whole = top.dbbox()
    parts = [render(view, zoom, round(WIDTH * zoom.height() / zoom.width())),
             render(view, whole, round(WIDTH * whole.height() / whole.width()))]
    height = sum(struct.unpack("<II", part[:8])[1] for part in parts)
    data = struct.pack("<II", WIDTH, height) + b"".join(part[8:] for part in parts)

    # Render small, so that the file stays under 200 kB
    lay.PixelBuffer.from_bytes(data).write_png(png)
    print(f"core_png: {png} ({os.path.getsize(png) // 1024} kB), the pair block's centre above the whole core")


if __name__ == "__main__":
    main()

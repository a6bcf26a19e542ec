#!/usr/bin/env python3
"""Picture of the drawn core"""

import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()

    # Plain white page, no grid or labels
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 900, 1200)

    # Report the size that the picture shows
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um from {gds}")


if __name__ == "__main__":
    main()

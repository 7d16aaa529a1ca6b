#!/usr/bin/env python3
"""Picture of the column layout, doc/column_layout.png"""
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {"Activ", "GatPoly", "NWell", "Metal1", "Metal2", "Metal3", "TopMetal1", "MIM"}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)

    # show the devices and the three routing metals, hide markers and fill
    for layer in view.each_layer():
        layer.visible = layer.source_name in SHOWN or layer.name.split(".")[0] in SHOWN or any(
            layer.name.startswith(name) and "drawing" in layer.name for name in SHOWN)
    view.max_hier()
    view.zoom_fit()

    # save a tall, narrow picture, as the column is drawn
    box = view.active_cellview().cell.dbbox()
    height = 1400
    width = int(height * box.width() / box.height()) + 40
    view.save_image(png, width, height)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB) from {gds}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/gulf_column.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/column_layout.png")

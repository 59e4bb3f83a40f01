"""Draws a drawn cell's plot for doc/ from its GDS with KLayout's layer colours.

Generated plot: run `make layout-plot` after `make layout`; the PNG is committed, the GDS is not.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=900):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    layers = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no such file; run make layout first")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:3])

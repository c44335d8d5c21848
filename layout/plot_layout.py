#!/usr/bin/env python3
# =============================================================================
# plot_layout.py    Draws the vco_core layout as a PNG
# =============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {
    (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (36, 0),
    (126, 0), (134, 0), (8, 25), (10, 25), (30, 25), (50, 25), (134, 25),
}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("grid-visible", "false")

    # kit layers outside the list are hidden, so the metal stack stays readable
    layout = view.cellview(0).layout()
    for props in view.each_layer():
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN

    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(db.DBox(box))
    height = 1000
    view.save_image(png, int(height * box.width() / box.height()), height)


if __name__ == "__main__":
    main(*sys.argv[1:3])

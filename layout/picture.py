#!/usr/bin/env python3
"""Picture of a drawn block for the documents."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
gds = sys.argv[1]
png = sys.argv[2]
box = db.DBox(*map(float, sys.argv[3:7])) if len(sys.argv) > 6 else db.DBox()
hidden = {(189, 4), (63, 0), (51, 0), (52, 0), (40, 0), (129, 0), (125, 0), (111, 0), (28, 0), (32, 0)}
outlined = {(36, 0), (67, 0), (126, 0), (31, 0)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
for props in view.each_layer():
    if (props.source_layer, props.source_datatype) in hidden or props.source_datatype not in (0, 25):
        props.visible = False
    elif (props.source_layer, props.source_datatype) in outlined:
        props.dither_pattern = 1
        props.width = 2
view.zoom_fit()
view.save_image_with_options(png, 1400, 1050, 0, 0, 0, box, False)

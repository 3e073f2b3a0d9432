"""GDS to PNG: a layout plot for the datasheet (KLayout's Python, the kit's layer colours).

Usage: $PYTHON_EXE layout/gds_png.py build/gds/pufcyc_opamp.gds doc/img/layout_opamp.png [width]
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
bbox = view.cellview(0).layout().top_cell().dbbox()
height = max(200, int(width * bbox.height() / bbox.width()))
view.resize(width, height)
view.zoom_box(bbox.enlarged(1.0, 1.0))
view.save_image(png, width, height)
print(f"{png}: {width} x {height}, {os.path.getsize(png)} bytes")

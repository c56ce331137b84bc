"""Draw build/layout/integ.gds as a small PNG (docs/integ-layout.png) with the kit's layer colours.

    $PYTHON_EXE layout/png.py [GDS] [PNG] [WIDTH_PX]

The committed picture is `make layout-png` (480 px wide).

$PYTHON_EXE is a Python with the klayout module; the layer properties are the kit's sky130A.lyp.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integ.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/integ-layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 600

view = lay.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"{png}: {box.width():.1f} x {box.height():.1f} um, {width} x {height} px")

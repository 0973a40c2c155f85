"""Render a GDS to PNG with KLayout's LayoutView: `$PYTHON_EXE render_png.py in.gds out.png`, or inside
KLayout, `klayout -zz -nc -rx -r render_png.py -rd gds=in.gds -rd png=out.png` (-rd sets gds and png)."""
import sys

import klayout.lay as lay

if len(sys.argv) > 2:
    gds, png = sys.argv[1], sys.argv[2]
v = lay.LayoutView()
v.load_layout(gds, True)
v.max_hier()
v.zoom_fit()
v.save_image(png, 800, 800)

"""Render the slice's GDS to a PNG with KLayout's layout view (make layout-png).

Usage: python3 design/layout/render.py LAYOUT.gds OUT.png [x1 y1 x2 y2]  (an optional window in um)
"""
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
# Colours for the layers that tell the story: diffusion, poly, li, met1 to met4, capm and the n-well.
colours = {(65, 20): 0x2ca02c, (66, 20): 0xd62728, (67, 20): 0x9467bd, (68, 20): 0x1f77b4, (69, 20): 0xff7f0e,
           (70, 20): 0x8c564b, (71, 20): 0x17becf, (89, 44): 0xe377c2, (64, 20): 0xbcbd22}
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    key = (p.source_layer, p.source_datatype)
    if key in colours:
        p.fill_color = p.frame_color = colours[key]
        p.visible = True
    else:
        p.visible = False
    view.set_layer_properties(it, p)
    it.next()
if len(sys.argv) > 6:
    import klayout.db as db
    x1, y1, x2, y2 = map(float, sys.argv[3:7])
    view.zoom_box(db.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(png, 1200, 640)

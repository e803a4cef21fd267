#!/usr/bin/env python3
# Layout picture from GDS
import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=800)
parser.add_argument("--box", help="x0,y0,x1,y1 in um")
args = parser.parse_args()

# Draw with the kit's layer colours
view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("text-visible", "false")
if args.box:
    import klayout.db as db
    x0, y0, x1, y1 = (float(v) for v in args.box.split(","))
    view.zoom_box(db.DBox(x0, y0, x1, y1))
else:
    view.zoom_fit()
box = view.box()
height = int(args.width * box.height() / box.width())
print(f"writing {args.png} ({args.width} x {height})")
view.save_image(args.png, args.width, height)

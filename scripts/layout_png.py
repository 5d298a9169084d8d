# ------------------------------------------------------------------------------
# layout_png.py  -  small PNG of a drawn GDS
# ------------------------------------------------------------------------------
import argparse
import os

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour
LAYERS = [
    ((64, 20), 0x80c0ff),   # nwell
    ((65, 20), 0x40a040),   # diff
    ((66, 20), 0xe04040),   # poly
    ((67, 20), 0xa040c0),   # li
    ((68, 20), 0x4060ff),   # met1
    ((69, 20), 0xff60c0),   # met2
    ((70, 20), 0x40c0c0),   # met3
    ((71, 20), 0xc0a040),   # met4
    ((89, 44), 0x808080),   # capm
]

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1600)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(args.gds, True)
view.max_hier()
for (layer, datatype), colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
box = view.cellview(index).layout().top_cell().dbbox().enlarged(5, 5)
height = max(1, int(args.width * box.height() / box.width()))
view.resize(args.width, height)
view.zoom_box(box)
os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
print(f"{args.png}: {os.path.getsize(args.png) // 1024} kB, {box.width():.0f} x {box.height():.0f} um")

"""Draws the lowest pair of tiles of the drawn column from its GDS, run as klayout -zz -r with -rd gds=... -rd png=..."""

import os

import pya

WIDTH = 1400

# layer, datatype, colour, stipple (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    (31, 0, 0xE8D8A0, 0),  # NWell
    (1, 0, 0x40B040, 0),   # Activ
    (5, 0, 0xD03030, 0),   # GatPoly
    (6, 0, 0x000000, 0),   # Cont
    (8, 0, 0x3050E0, 5),   # Metal1
    (10, 0, 0xC040C0, 5),  # Metal2
    (30, 0, 0x20A0A0, 1),  # Metal3
    (50, 0, 0x808080, 1),  # Metal4
]

# globals set by klayout -rd
gds_path = globals().get("gds")
png_path = globals().get("png")
if not gds_path or not png_path:
    raise SystemExit("usage: klayout -zz -r scripts/plot_layout.py -rd gds=LAYOUT.gds -rd png=OUT.png")

view = pya.LayoutView()
view.load_layout(gds_path, False)
view.clear_layers()
for layer, datatype, colour, stipple in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.transparent = stipple != 0
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# two mirrored tiles show every shared rail and tie
layout = view.cellview(0).layout()
top = layout.top_cells()[0]
box = top.dbbox()
tiles = [instance.dbbox() for instance in top.each_inst()]
pair = max(tile.top for tile in sorted(tiles, key=lambda tile: tile.bottom)[:2])
region = pya.DBox(box.left - 0.3, box.bottom - 0.3, box.right + 0.3, pair + 0.3)
view.zoom_box(region)
height = round(WIDTH * region.height() / region.width())
view.save_image_with_options(png_path, WIDTH, height, 0, 0, 0, region, False)
print(f"wrote {png_path}, {WIDTH} x {height} pixels, {os.path.getsize(png_path)} bytes")

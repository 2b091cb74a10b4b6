# =============================================================================
# draw_png.py    one cell layout drawn to a PNG by KLayout
# =============================================================================
# klayout -zz -rd gds=IN.gds -rd png=OUT.png [-rd lyp=LAYERS.lyp] [-rd source=SCRIPT] -r draw_png.py

import math

import pya

WIDTH   = 900
HEIGHT  = 900
CAPTION = 70
MARGIN  = 0.03

# variables given with -rd
gds_path = globals().get("gds")
png_path = globals().get("png")
lyp_path = globals().get("lyp", "")
if not gds_path or not png_path:
    raise SystemExit("draw_png.py needs -rd gds=... and -rd png=...")

view = pya.LayoutView()
view.load_layout(gds_path, False)
if lyp_path:
    view.load_layer_props(lyp_path)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

cell = view.cellview(0).layout().top_cell()
bounds = cell.dbbox()
if bounds.empty():
    raise SystemExit(f"{gds_path}: top cell {cell.name} is empty")
source = globals().get("source", f"layout/{cell.name}.tcl")

# -----------------------------------------------------------------------------
# Window around the cell, with a caption strip below it
# -----------------------------------------------------------------------------

# The window keeps the cell's own aspect, no flatter than a quarter of its
# width, so that a long cell is not drawn as a thin line in a square.
side = bounds.width() * (1 + 2 * MARGIN)
tall = max(bounds.height() * (1 + 2 * MARGIN), side * HEIGHT / WIDTH / 4)
tall = max(tall, bounds.height() + side * 2 * MARGIN)
strip = side * CAPTION / WIDTH
centre = bounds.center()
window = pya.DBox(centre.x - side / 2, centre.y - tall / 2 - strip, centre.x + side / 2, centre.y + tall / 2)
image_height = round(WIDTH * (tall + strip) / side)

# -----------------------------------------------------------------------------
# Scale bar and size, drawn as shapes on a spare layer
# -----------------------------------------------------------------------------

# Qt has no font database under -zz and crashes on painted text, so the
# caption is made of polygons from KLayout's own text generator.
layout = view.cellview(0).layout()
caption = layout.layer(pya.LayerInfo("caption"))
shapes = cell.shapes(caption)
generator = pya.TextGenerator.default_generator()


def write(text, x, y, height):
    region = generator.text(text, layout.dbu)
    scale = height / (region.bbox().height() * layout.dbu)
    region = region.transformed(pya.ICplxTrans(scale, 0, False, 0, 0))
    region.move(round(x / layout.dbu) - region.bbox().left, round(y / layout.dbu) - region.bbox().bottom)
    shapes.insert(region)


# Bar length: the largest 1, 2 or 5 times a power of ten under a fifth of the window
target = side / 5
decade = 10 ** math.floor(math.log10(target))
length = max(step * decade for step in (1, 2, 5) if step * decade <= target)

line = strip / 5
left = window.left + side * 0.02
top = window.bottom + strip * 0.8
shapes.insert(pya.DBox(left, top - line * 0.5, left + length, top))
shapes.insert(pya.DBox(left, top - line, left + line * 0.3, top))
shapes.insert(pya.DBox(left + length - line * 0.3, top - line, left + length, top))
write(f"{length:g} um", left, top - 3 * line, line * 1.4)

text_left = left + length + side * 0.05
write(f"{cell.name}  {bounds.width():.2f} x {bounds.height():.2f} um", text_left, top - 1.6 * line, line * 1.4)
write(f"drawn by {source}", text_left, top - 3.6 * line, line * 1.4)

node = pya.LayerPropertiesNode()
node.source = "caption"
node.fill_color = 0x000000
node.frame_color = 0x000000
node.dither_pattern = 0
view.insert_layer(view.end_layers(), node)

view.save_image_with_options(png_path, WIDTH, image_height, 1, 1, 0, window, False)

# =============================================================================
# draw_png.py    noise amplifier layout drawn to a PNG by KLayout
# =============================================================================
# klayout -zz -rd gds=IN.gds -rd png=OUT.png [-rd lyp=LAYERS.lyp] -r draw_png.py

import pya

WIDTH  = 900
HEIGHT = 900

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
view.zoom_fit()
view.save_image(png_path, WIDTH, HEIGHT)

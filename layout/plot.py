#===============================================================================
# plot.py   renders the drawn core into doc/core_layout.png
#===============================================================================
import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# layer, fill colour, stipple (0 solid, 1 hollow, 5 sparse hatch), drawn bottom to top
LAYERS = [
    (31,  0xf2d7d5, 0),              # NWell
    (1,   0x2e9e4f, 0),              # Activ
    (5,   0xd62728, 0),              # GatPoly
    (8,   0x1f4fd6, 0),              # Metal1
    (10,  0x8c6bd6, 0),              # Metal2
    (30,  0xe08a1e, 0),              # Metal3
    (50,  0x17a3a3, 0),              # Metal4
    (67,  0xb8b82e, 5),              # Metal5
    (126, 0x7f7f7f, 5),              # TopMetal1
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(os.path.join(ROOT, "build", "layout", "core.gds"), True)
view.max_hier()
view.clear_layers()
for layer, colour, stipple in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/0@{index + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()

os.makedirs(os.path.join(ROOT, "doc"), exist_ok=True)
view.save_image(os.path.join(ROOT, "doc", "core_layout.png"), 640, 1180)

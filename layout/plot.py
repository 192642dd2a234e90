# Writes doc/mdac_core_layout.png from build/gds/mdac_core.gds.
# Run from the project's root: klayout -zz -r layout/plot.py
import os

import pya

ROOT = os.getcwd()
SOURCE = os.path.join(ROOT, "build/gds/mdac_core.gds")
TARGET = os.path.join(ROOT, "doc/mdac_core_layout.png")

# LAYER COLOURS
LAYERS = [
    ((31, 0), 0xc8e6c8, "NWell"),
    ((1, 0), 0x3cb44b, "Activ"),
    ((5, 0), 0xe6194b, "GatPoly"),
    ((8, 0), 0x4363d8, "Metal1"),
    ((10, 0), 0xf58231, "Metal2"),
    ((30, 0), 0x911eb4, "Metal3"),
    ((50, 0), 0x008080, "Metal4"),
    ((67, 0), 0x9a6324, "Metal5"),
    ((36, 0), 0x808000, "MIM"),
    ((126, 0), 0x000075, "TopMetal1"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(SOURCE, False)
view.clear_layers()
for (layer, datatype), colour, name in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(TARGET), exist_ok=True)
view.save_image(TARGET, 900, 1100)
print("wrote %s" % TARGET)

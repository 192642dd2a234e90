# Writes doc/CELL_layout.png from build/gds/CELL.gds for each drawn cell.
# Run from the project's root: klayout -zz -r layout/plot.py
import os

import pya

ROOT = os.getcwd()
CELLS = {"mdac_core": (900, 1100), "comparator": (700, 700), "mdac_stage": (900, 900), "bias": (600, 600)}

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

def plot(cell, width, height):
    source = os.path.join(ROOT, "build/gds/%s.gds" % cell)
    target = os.path.join(ROOT, "doc/%s_layout.png" % cell)
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, False)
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
    os.makedirs(os.path.dirname(target), exist_ok=True)
    view.save_image(target, width, height)
    print("wrote %s" % target)


for cell, (width, height) in CELLS.items():
    plot(cell, width, height)

import math
import os
import re
import sys

import pya

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from model.netlist import logical_lines, without_comments  # noqa: E402


PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL_GDS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
METAL4 = (50, 0)
METAL5 = (67, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# RULES IN UM
VIA = 0.19
WIRE = 0.2
GRID = 0.005
MAX_LEG = 40.0              # longest straight resistor leg


class LayoutError(Exception):
    """Stops the run. KLayout exits with 0 on SystemExit, so that is never raised."""


# NETLIST
def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        with open(path) as handle:
            lines = logical_lines(without_comments(handle.read()))
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": words[2:], "devices": []}
                subcircuits[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None and key[0] == "x":
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                nodes = [w for w in words[1:] if "=" not in w]
                current["devices"].append({"name": words[0], "nets": nodes[:-1],
                                           "model": nodes[-1], "params": params})
    return subcircuits


def flatten(subcircuits, top):
    devices = {}
    for instance in subcircuits[top]["devices"]:
        child = subcircuits[instance["model"]]
        mapping = dict(zip(child["ports"], instance["nets"]))
        for device in child["devices"]:
            nets = [mapping.get(net, instance["name"] + "." + net) for net in device["nets"]]
            devices[device["name"]] = dict(device, nets=nets)
    return devices


def microns(value):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", value)
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3}[match.group(2).lower()[:1]]
    return float(match.group(1)) * scale


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return "%gu" % round(value, 4)


# DRAWING
class Canvas:
    def __init__(self, top):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top)
        self.layers = {}
        self.mirrored = False      # draws x as -x, for the right half of a row
        self.flip_y = None         # draws y as 2 flip_y - y, for a row that faces down

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(spec[0], spec[1])
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        if self.mirrored:
            x0, x1 = -x0, -x1
        if self.flip_y is not None:
            y0, y1 = snap(2 * self.flip_y - y0), snap(2 * self.flip_y - y1)
        self.top.shapes(self.layer(spec)).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, spec, x, y, size):
        x, y = snap(x), snap(y)
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, spec, name, x, y):
        x = -x if self.mirrored else x
        y = y if self.flip_y is None else 2 * self.flip_y - y
        self.top.shapes(self.layer(spec)).insert(pya.DText(name, pya.DTrans(x, y)))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise LayoutError("PCell %s could not be made" % name)
        return cell

    def shapes_of(self, cell, spec):
        index = self.layout.find_layer(spec[0], spec[1])
        if index is None:
            return []
        boxes = {}
        for shape in cell.shapes(index).each():
            if shape.is_box():
                box = shape.dbox
                boxes[(box.left, box.bottom, box.right, box.top)] = box
        return sorted(boxes.values(), key=lambda b: (b.left, b.bottom))

    def place(self, cell, x, y, mirror=False, rotation=None):
        if rotation is None:
            rotation = pya.DTrans.M0 if mirror else pya.DTrans.R0
        trans = pya.DTrans(rotation, snap(x), snap(y))
        if self.mirrored:
            trans = pya.DTrans(pya.DTrans.M90) * trans
        if self.flip_y is not None:
            trans = pya.DTrans(pya.DTrans.M0, pya.DVector(0, snap(2 * self.flip_y))) * trans
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    # A terminal leaves on Metal2 (up) or on Metal4 (down to the channel below)
    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.square(VIA1, x, y, VIA)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)

    def via3(self, x, y):
        self.square(VIA3, x, y, VIA)

    def vertical(self, spec, x, y0, y1):
        x, y0, y1 = snap(x), snap(y0), snap(y1)
        low, high = min(y0, y1), max(y0, y1)
        self.box(spec, x - WIRE / 2, low - 0.145, x + WIRE / 2, high + 0.145)


class Terminal:
    def __init__(self, net, x, y, layer):
        self.net, self.x, self.y, self.layer = net, x, y, layer


class Placed:
    """One drawn device: its extent and its terminals in top-cell microns."""

    def __init__(self, name, kind, box, terminals, active=None):
        self.name, self.kind, self.box, self.terminals = name, kind, box, terminals
        self.active = active


def reflect(item):
    """The placed item mirrored about the axis x = 0."""
    box = item.box
    item.box = pya.DBox(-box.right, box.bottom, -box.left, box.top)
    for terminal in item.terminals:
        terminal.x = -terminal.x
    if item.active:
        item.active = [pya.DBox(-b.right, b.bottom, -b.left, b.top) for b in item.active]
    return item


def climb_terminals(canvas, items):
    """Takes the Metal2 terminals of a row that faces down up to Metal4, whose drops
    cross the drops of the row below."""
    for item in items:
        for terminal in item.terminals:
            if terminal.layer == METAL2:
                for layer in (METAL2, METAL3):
                    canvas.box(layer, terminal.x - WIRE / 2, terminal.y - 0.36,
                               terminal.x + WIRE / 2, terminal.y + 0.36)
                canvas.via2(terminal.x, terminal.y)
                canvas.via3(terminal.x, terminal.y)
                terminal.layer = METAL4


# DEVICE BUILDERS
def build_mos(canvas, name, device, parts, swap=False):
    """A MOS PCell of one parts-th of the device, with its strips and gates read back."""
    params = device["params"]
    ng = int(params.get("ng", "1"))
    if ng % parts and parts % ng:
        raise LayoutError("%s: %d fingers do not split into %d parts" % (name, ng, parts))
    fingers_of = max(ng // parts, 1)
    width = microns(params["w"]) / parts
    length = microns(params["l"])

    # The PCell leaves the contacts out of a finger under 0.3 um off the 10 nm grid
    finger_nm = width / fingers_of * 1000
    if finger_nm < 300 and abs(finger_nm - round(finger_nm / 10) * 10) > 1e-3:
        raise LayoutError("%s: a %.4g um finger would be drawn without contacts" % (name, finger_nm / 1000))
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    cell = canvas.pcell(kind, {"model": device["model"], "w": um(width), "l": um(length),
                               "ng": str(fingers_of)})
    drain, gate, source, bulk = device["nets"]
    if swap:
        drain, source = source, drain
    finger = width / fingers_of

    strips = [b for b in canvas.shapes_of(cell, METAL1) if abs(b.height() - finger) < 1e-4]
    strips = sorted({round(b.left, 4): b for b in strips}.values(), key=lambda b: b.left)
    gates = sorted({round(b.left, 4): b for b in canvas.shapes_of(cell, GATPOLY)}.values(),
                   key=lambda b: b.left)
    if len(strips) != fingers_of + 1 or len(gates) != fingers_of:
        raise LayoutError("%s: PCell drew %d strips and %d gates for %d fingers"
                         % (name, len(strips), len(gates), fingers_of))
    return cell, kind, strips, gates, (drain, gate, source, bulk), finger, fingers_of


def draw_mos(canvas, name, device, x, y, parts, swap=False, long_pads=False, top_vias=False):
    """long_pads lengthens the Metal1 under each drain and source via of a finger under
    0.45 um, whose strip and pad alone fall short of the Metal1 area rule (M1.d). top_vias
    puts those vias at the top of a strip of 0.6 um or more, which shortens the drops."""
    cell, kind, strips, gates, nets, finger, fingers_of = build_mos(canvas, name, device, parts, swap)
    drain, gate, source, bulk = nets
    local = cell.dbbox()
    last = strips[-1].center().x
    gate_x = last + 0.53
    poly_top = max(g.top for g in gates)
    strap_bottom = poly_top - 0.06
    contact_y = strap_bottom + 0.19
    # Wide multi-finger devices join their drains and sources on Metal2 straps over the
    # fingers and leave on one wire each, which keeps the drain clear of the source wires
    strapped = fingers_of >= 2 and finger >= 1.0
    lead = 0.7 if strapped else 0.0
    right = max(local.right, gate_x + 0.2) + lead
    dx, dy = snap(x + lead - local.left), snap(y - local.bottom)
    canvas.place(cell, dx, dy)

    # Gate strap and contact
    canvas.box(GATPOLY, gates[0].left + dx, strap_bottom + dy, gate_x + 0.15 + dx, strap_bottom + 0.38 + dy)
    canvas.square(CONT, gate_x + dx, contact_y + dy, 0.16)
    canvas.square(METAL1, gate_x + dx, contact_y + dy, 0.31)
    canvas.square(VIA1, gate_x + dx, contact_y + dy, VIA)

    terminals = [Terminal(gate, gate_x + dx, contact_y + dy, METAL2)]
    centres = [snap(strip.center().x + dx) for strip in strips]
    if strapped:
        source_y, drain_y = snap(0.25 + dy), snap(finger - 0.25 + dy)
        sources, drains = centres[0::2], centres[1::2]
        for sx in sources:
            canvas.via1(sx, source_y)
        for sx in drains:
            canvas.via1(sx, drain_y)
        exit_x = snap(sources[0] - 0.6)
        canvas.box(METAL2, exit_x - WIRE / 2, source_y - WIRE / 2, sources[-1] + 0.145, source_y + WIRE / 2)
        canvas.box(METAL2, drains[0] - 0.145, drain_y - WIRE / 2, drains[-1] + 0.145, drain_y + WIRE / 2)
        terminals.append(Terminal(source, exit_x, source_y, METAL2))
        terminals.append(Terminal(drain, drains[len(drains) // 2], drain_y, METAL2))
    else:
        for index, sx in enumerate(centres):
            net = source if index % 2 == 0 else drain
            sy = snap((finger - 0.25 if top_vias and finger >= 0.6 else finger / 2) + dy)
            canvas.via1(sx, sy)
            if long_pads and finger < 0.45:
                canvas.box(METAL1, sx - 0.105, sy - 0.225, sx + 0.105, sy + 0.225)
            terminals.append(Terminal(net, sx, sy, METAL2))
    box = pya.DBox(x, y, right - local.left + x, max(local.top, contact_y + 0.2) - local.bottom + y)
    active = [b.moved(dx, dy) for b in canvas.shapes_of(cell, ACTIV)]
    return Placed(name, kind, box, terminals, active), bulk


def draw_tap(canvas, kind, net, x, y):
    if kind == "ntap1":
        return draw_well_tap(canvas, net, x, y)
    cell = canvas.pcell(kind, {"w": "1u", "l": "1u"})
    local = cell.dbbox()
    dx, dy = snap(x - local.left), snap(y - local.bottom)
    canvas.place(cell, dx, dy)
    cx, cy = 0.5 + dx, 0.5 + dy
    canvas.via1(cx, cy)
    box = pya.DBox(x, y, x + local.width(), y + local.height())
    return Placed(kind, kind, box, [Terminal(net, cx, cy, METAL2)],
                  [pya.DBox(dx, dy, dx + 1.0, dy + 1.0)])


def draw_well_tap(canvas, net, x, y):
    """An NWell tie drawn by hand: the ntap1 PCell brings nBuLay, which breaks NBL.a next
    to the buried layer that the deck derives from a narrow well."""
    x, y = snap(x + 0.31), snap(y + 0.31)
    canvas.box(ACTIV, x, y, x + 1.0, y + 1.0)
    for cx in (0.33, 0.67):
        for cy in (0.33, 0.67):
            canvas.square(CONT, x + cx, y + cy, 0.16)
    canvas.box(METAL1, x + 0.08, y + 0.08, x + 0.92, y + 0.92)
    canvas.square(VIA1, x + 0.5, y + 0.5, VIA)
    box = pya.DBox(x - 0.31, y - 0.31, x + 1.31, y + 1.31)
    return Placed("ntap", "ntap1", box, [Terminal(net, x + 0.5, y + 0.5, METAL2)],
                  [pya.DBox(x, y, x + 1.0, y + 1.0)])


def resistor_cell(canvas, device):
    """A long resistor is folded into an even number of legs, so that both pins face the
    channel. Each bend counts 2 w + 0.18 um in the extracted length that LVS compares, but
    only 1.08 (w - 0.04 um) + 0.18 um in the kit model, so bends are limited to keep both
    within 1% of the schematic, and the legs are cut to sit between the two."""
    params = device["params"]
    width, length = microns(params["w"]), microns(params["l"])
    lvs_bend = 2 * width + 0.18
    model_bend = 2 / 1.85 * (width - 0.04) + 0.18
    legs = math.ceil(length / MAX_LEG)
    legs += legs % 2 if legs > 1 else 0
    while legs > 1 and (legs - 1) * (lvs_bend - model_bend) > 0.018 * length:
        legs -= 2
    legs = max(legs, 1)
    bends = legs - 1
    leg = snap((length - bends * (lvs_bend + model_bend) / 2) / legs)
    return canvas.pcell(device["model"], {"w": um(width), "l": um(leg), "b": str(bends)})


def draw_resistor(canvas, name, device, x, y, along=False, pins_last=False):
    if along:
        return draw_resistor_along(canvas, name, device, x, y, pins_last)
    kind = device["model"]
    cell = resistor_cell(canvas, device)
    local = cell.dbbox()

    # Drawn upside down, so that the first pin and both pins of a folded one face the channel
    dx, dy = snap(x - local.left), snap(y + local.top)
    canvas.place(cell, dx, dy, mirror=True)
    pins = canvas.shapes_of(cell, (8, 2))
    terminals = []
    # The two Metal2 drops must not share an x, and a straight resistor has both pins centred
    for pin, net, side in zip(pins, device["nets"][:2], (-1, 1)):
        px = pin.center().x + dx + side * max(0.0, min(0.3, pin.width() / 2 - 0.2))
        py = dy - pin.center().y
        canvas.via1(px, py)
        terminals.append(Terminal(net, px, py, METAL2))
    box = pya.DBox(x, y, x + local.width(), y + local.height())
    return Placed(name, kind, box, terminals)


def draw_resistor_along(canvas, name, device, x, y, pins_last=False):
    """A resistor laid along the row, its pins at the first end (the last, if pins_last)
    and, if straight, its first pin there too and its second at the other end, all
    leaving upwards. Both pins of a folded one sit one above the other, so the lower one
    steps out on Metal1 to clear the drop of the upper one."""
    cell = resistor_cell(canvas, device)
    local = cell.dbbox()
    pins = canvas.shapes_of(cell, (8, 2))
    folded = abs(pins[0].center().y - pins[1].center().y) < 1.0
    step = 0.7 if folded else 0.0
    lead = step + 0.2 if folded else 0.0

    # A quarter turn clockwise brings the pins to the first end, anticlockwise to the last
    rotation = pya.DTrans.R90 if pins_last else pya.DTrans.R270
    turned = local.transformed(pya.DTrans(rotation))
    dx = snap(x + (0.0 if pins_last else lead) - turned.left)
    dy = snap(y - turned.bottom)
    canvas.place(cell, dx, dy, rotation=rotation)
    spots = sorted((pin.transformed(pya.DTrans(rotation)).center() for pin in pins),
                   key=lambda spot: (round(spot.y, 3), -spot.x if pins_last else spot.x))
    terminals = []
    for index, (spot, net) in enumerate(zip(spots, device["nets"][:2])):
        px, py = snap(spot.x + dx), snap(spot.y + dy)
        if folded and index == 0:
            outward = step if pins_last else -step
            low, high = sorted((px, px + outward))
            canvas.box(METAL1, low - 0.15, py - 0.15, high + 0.15, py + 0.15)
            px = snap(px + outward)
        canvas.via1(px, py)
        terminals.append(Terminal(net, px, py, METAL2))
    box = pya.DBox(x, y, x + lead + turned.width(), y + turned.height())
    return Placed(name, device["model"], box, terminals)


def draw_capacitor(canvas, name, device, x, y):
    params = device["params"]
    cell = canvas.pcell("cmim", {"w": params["w"], "l": params["l"]})
    mim = canvas.shapes_of(cell, (36, 0))[0]
    local = cell.dbbox()
    island_bottom = mim.bottom - 2.8
    dx, dy = snap(x - local.left), snap(y - island_bottom)
    canvas.place(cell, dx, dy)
    top, bottom = device["nets"][:2]
    left, base = mim.left + dx, mim.bottom + dy
    centre = mim.center().x + dx

    # Top plate leaves on TopMetal1 to a Metal5 island below the bottom plate
    canvas.box(TOPMETAL1, centre - 0.82, base - 2.8 + 0.47, centre + 0.82, base + 0.5)
    canvas.box(METAL5, centre - 0.6, base - 2.8, centre + 0.6, base - 1.2)
    canvas.square(TOPVIA1, centre, base - 1.7, 0.42)
    canvas.square(VIA4, centre, base - 2.5, VIA)
    canvas.square(METAL4, centre, base - 2.5, 0.29)

    # Bottom plate through Via4 in the Metal5 margin
    canvas.square(VIA4, left - 0.3, base - 0.3, VIA)
    canvas.square(METAL4, left - 0.3, base - 0.3, 0.29)
    terminals = [Terminal(top, centre, base - 2.5, METAL4),
                 Terminal(bottom, left - 0.3, base - 0.3, METAL4)]
    box = pya.DBox(x, y, x + local.width(), local.top + dy)
    return Placed(name, "cmim", box, terminals)


def draw_inverter(canvas, device, x, y):
    library = pya.Layout()
    library.read(STDCELL_GDS)
    source = library.cell("sg13g2_inv_1")
    cell = canvas.layout.create_cell("sg13g2_inv_1")
    cell.copy_tree(source)
    dx, dy = snap(x + 1.0), snap(y + 0.3)
    canvas.place(cell, dx, dy)
    out, inp, vdd, vss = device["nets"]

    # Rails are lengthened so that their vias clear the A and Y pins
    canvas.box(METAL1, dx - 0.8, dy - 0.22, dx, dy + 0.22)
    canvas.box(METAL1, dx + 1.44, dy + 3.56, dx + 2.24, dy + 4.0)
    points = [(vss, -0.5, 0.0), (inp, 0.47, 1.685), (out, 0.97, 1.0), (vdd, 1.94, 3.78)]
    terminals = []
    for net, px, py in points:
        canvas.via1(px + dx, py + dy)
        terminals.append(Terminal(net, px + dx, py + dy, METAL2))
    box = pya.DBox(x, y, x + 3.5, y + 4.8)
    return Placed(device["name"], "stdcell", box, terminals)


# STANDARD CELL ROWS
STDCELL_LEF = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
STDCELL_SPICE = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
METAL4_TEXT = (50, 25)
TRACK_PITCH = 0.5
TRACK_GAP = 0.6             # between track ends on one level
SHORTEST_TRACK = 0.5        # with the via ends, above the Metal3 area rule
STUB = 0.3
SHORTEST_STUB = 0.5
POWER_STUB = 1.0


def read_lef(path=STDCELL_LEF):
    """Every macro's size and the Metal1 rectangles of each of its pins."""
    macros, macro, pin, layer = {}, None, None, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO":
                macro = macros[words[1]] = {"size": None, "pins": {}}
                pin = None
            elif macro is None:
                continue
            elif words[0] == "SIZE":
                macro["size"] = (float(words[1]), float(words[3]))
            elif words[0] == "PIN":
                pin = macro["pins"][words[1]] = []
            elif words[0] == "OBS":
                pin = None
            elif words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT" and pin is not None and layer == "Metal1":
                pin.append(tuple(float(w) for w in words[1:5]))
    return macros


def pin_spot(rects, x=None):
    """A via1 pad (0.21 by 0.29 um) wholly on the pin, on its largest rectangle that
    holds one, or on one at the given x."""
    fits = [r for r in rects if r[2] - r[0] >= 0.21 - 1e-6 and r[3] - r[1] >= 0.29 - 1e-6]
    if x is not None:
        fits = [r for r in fits if r[0] + 0.105 <= x + 1e-6 and x - 1e-6 <= r[2] - 0.105]
    if not fits:
        raise LayoutError("no room for a via on the pin at %s" % x)
    rect = max(fits, key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    return (x if x is not None else (rect[0] + rect[2]) / 2), (rect[1] + rect[3]) / 2


class StandardRow:
    """Kit cells brought in once each by reference and abutted in one row centred on x = 0.
    An entry (name, model, "mirror") is placed mirrored about its own vertical axis."""

    def __init__(self, canvas, entries, y):
        self.canvas = canvas
        self.macros = read_lef()
        self.ports = {name: cell["ports"] for name, cell in read_subcircuits([STDCELL_SPICE]).items()}
        library = pya.Layout()
        library.read(STDCELL_GDS)
        cells = {}
        self.placed = []
        width = sum(self.macros[entry[1]]["size"][0] for entry in entries)
        x = snap(-width / 2)
        for entry in entries:
            name, model, mirror = entry[0], entry[1], "mirror" in entry[2:]
            size = self.macros[model]["size"][0]
            if model not in cells:
                cells[model] = canvas.layout.create_cell(model)
                cells[model].copy_tree(library.cell(model))
            if mirror:
                canvas.place(cells[model], x + size, y, rotation=pya.DTrans.M90)
            else:
                canvas.place(cells[model], x, y)
            self.placed.append((name, model, x, size if mirror else None))
            x = snap(x + size)
        self.left, self.right, self.y = snap(-width / 2), x, y

    def drops(self, devices, spots, rails=("VDD", "VSS")):
        """Each net's via spots on the pins, in top-cell microns."""
        nets = {}
        for name, model, x, mirror_width in self.placed:
            if name not in devices:
                continue
            for pin, net in zip(self.ports[model], devices[name]["nets"]):
                if net in rails:
                    continue
                if pin not in self.macros[model]["pins"]:
                    raise LayoutError("%s has no pin %s in the LEF" % (model, pin))
                local = spots.get((model, pin))
                px, py = pin_spot(self.macros[model]["pins"][pin], local)
                if mirror_width is not None:
                    px = mirror_width - px
                nets.setdefault(net, []).append((snap(x + px), snap(self.y + py)))
        return nets


def pack_tracks(spans):
    """Levels for {net: (low, high)}, the first level nearest the row."""
    levels, ends = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if end + TRACK_GAP <= low:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = high
        levels[net] = index
    return levels, len(ends)


def track_span(points):
    low, high = min(points), max(points)
    if high - low < SHORTEST_TRACK:
        middle = (low + high) / 2
        low, high = middle - SHORTEST_TRACK / 2, middle + SHORTEST_TRACK / 2
    return snap(low), snap(high)


def draw_net(canvas, name, drops, track_y, stub_x=None, edge_y=None):
    """Metal2 drops from the pins to a Metal3 track, and a Metal4 stub from the track
    to the cell's edge with the port's label on it."""
    points = [x for x, _ in drops] + ([stub_x] if stub_x is not None else [])
    low, high = track_span(points)
    canvas.box(METAL3, low - 0.145, track_y - WIRE / 2, high + 0.145, track_y + WIRE / 2)
    for x, y in drops:
        canvas.via1(x, y)
        canvas.vertical(METAL2, x, y, track_y)
        canvas.via2(x, track_y)
    if stub_x is not None:
        canvas.via3(stub_x, track_y)
        # A stub from the outer track runs on past it to meet the Metal4 area rule
        toward = 1 if edge_y < track_y else -1
        reach = track_y + toward * 0.145
        if abs(reach - edge_y) < SHORTEST_STUB:
            reach = edge_y + toward * SHORTEST_STUB
        canvas.box(METAL4, stub_x - STUB / 2, reach, stub_x + STUB / 2, edge_y)
        canvas.text(METAL4_TEXT, name, stub_x, (reach + edge_y) / 2)


def draw_power_stub(canvas, name, x, rail_y, edge_y):
    """A wide Metal4 stub from the edge to a row rail, joined by a pair of stacked vias."""
    for dx in (-0.25, 0.25):
        for via in (VIA1, VIA2, VIA3):
            canvas.square(via, x + dx, rail_y, VIA)
    for metal in (METAL2, METAL3):
        canvas.box(metal, x - 0.4, rail_y - 0.2, x + 0.4, rail_y + 0.2)
    canvas.box(METAL4, x - POWER_STUB / 2, edge_y, x + POWER_STUB / 2, rail_y + 0.2)
    canvas.text(METAL4_TEXT, name, x, (edge_y + rail_y) / 2)



# PLACED BLOCKS
METAL_STACK = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5]
LABELS = {(8, 25): METAL1, (10, 25): METAL2, (30, 25): METAL3, (50, 25): METAL4, (67, 25): METAL5}
MIM = (36, 0)


def read_block(canvas, name):
    """A block's own GDS read into the canvas. A kit cell that two blocks hold is kept once."""
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.SkipNewCell
    path = os.path.join(ROOT, "build/gds/%s.gds" % name)
    if not os.path.exists(path):
        raise LayoutError("%s is missing; make layout draws it" % path)
    canvas.layout.read(path, options)
    cell = canvas.layout.cell(name)
    if cell is None:
        raise LayoutError("%s holds no cell %s" % (path, name))
    canvas.layers = {}
    return cell


class Block:
    """A drawn block's labelled nets, each as its metal regions in the block's own nm."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        netlist = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
        regions = {spec: netlist.make_layer(layout.layer(*spec), "%d_%d" % spec) for spec in METAL_STACK}
        for lower, upper in zip(METAL_STACK, METAL_STACK[1:]):
            netlist.connect(regions[lower], regions[upper])
        for region in regions.values():
            netlist.connect(region)
        netlist.extract_netlist()

        # Only the block's own labels name nets; the kit cells inside carry pin names of their own
        self.nets = {}
        for label, metal in LABELS.items():
            index = layout.find_layer(*label)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                net = netlist.probe_net(regions[metal], pya.DPoint(shape.text.x / 1000, shape.text.y / 1000))
                if net is None:
                    raise LayoutError("%s: the label %s lies on no metal" % (cell.name, shape.text.string))
                self.nets.setdefault(shape.text.string, {spec: netlist.shapes_of_net(net, region, True)
                                                         for spec, region in regions.items()})
        self.metal = {spec: pya.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()
                      for spec in (METAL3, METAL4, METAL5, MIM, VIA3)}
        self.box = cell.dbbox()

    def region(self, net, spec):
        if net not in self.nets:
            raise LayoutError("%s has no labelled net %s" % (self.cell.name, net))
        return self.nets[net][spec]

    def columns(self, net, edge, clearance=0.31, keep_clear=(METAL4, MIM), reach=0.0):
        """(x, y, left, right) in um: a spot on one of the net's horizontal Metal3 pieces
        (left to right), from which a Metal4 column reaches the block's bottom (edge "down")
        or top ("up") with no other net's Metal4 within clearance. With reach, a piece may be
        lengthened by up to that much along its own height where no other Metal3 lies."""
        own = self.region(net, METAL4)
        others = self.metal[METAL3] - self.region(net, METAL3)
        found = []
        for piece in self.region(net, METAL3).each():
            box = piece.bbox()
            if box.height() > 400:
                continue
            y = box.center().y
            left, right = box.left, box.right
            if reach:
                span = int(reach * 1000)
                row = others & pya.Region(pya.Box(box.left - span, box.bottom - 210, box.right + span, box.top + 210))
                lefts = [shape.bbox().right + 210 + 145 for shape in row.each() if shape.bbox().right <= box.left]
                rights = [shape.bbox().left - 210 - 145 for shape in row.each() if shape.bbox().left >= box.right]
                left, right = max(lefts + [box.left - span]), min(rights + [box.right + span])
            for x in range(-(-(left + 150) // 50) * 50, right - 149, 50):
                reach_y = self.box.bottom * 1000 - 500 if edge == "down" else self.box.top * 1000 + 500
                low, high = sorted((int(reach_y), y + (250 if edge == "down" else -250)))
                column = pya.Region(pya.Box(x - int(clearance * 1000), low, x + int(clearance * 1000), high))
                blocked = [(self.metal[spec] - own if spec == METAL4 else self.metal[spec]) & column
                           for spec in keep_clear]
                cut = pya.Region(pya.Box(x - int(clearance * 1000) - 100, y - 420, x + int(clearance * 1000) + 100, y + 420))
                if all(region.is_empty() for region in blocked) and (self.metal[VIA3] & cut).is_empty():
                    found.append((x / 1000, y / 1000, box.left / 1000, box.right / 1000))
        return found

# STACKED ROWS
# A block drawn as rows from the bottom, each facing up into a channel of Metal3 tracks
# above it. A band above the rows faces down into the last channel, and a column at
# their right reaches it on Metal4 too. Nets that reach more than one channel, and
# ports, run on Metal4 spines, and the ports go on down to the block's bottom edge. VSS
# and VDD run on wide Metal4 straps at the left and the right edge, which the Metal1
# rails at the back of the rows reach.
STRAP = 2.0                 # supply strap width
PORT_WIRE = 0.3
SPINE_PITCH = 0.7
STACK_PITCH = 0.8           # between the tracks of a channel
STACK_GAP = 0.6             # between two tracks on one level
STACK_MARGIN = 0.5          # row top to the first track, last track to the rail above
STACK_RAIL = 0.45           # rail centre below the back of its row
RAIL_OF = {"nmos": "VSS", "pmos": "VDD"}


def stack_device(devices, entry, rail="VSS"):
    """"DUMMY:NAME" is a copy of NAME with every terminal on the rail."""
    name = entry.split("/")[0]
    if name.startswith("DUMMY:"):
        model = devices[name[len("DUMMY:"):]]
        return dict(model, name=name, nets=[rail] * len(model["nets"]))
    return devices[name]


def draw_line(canvas, devices, kind, entries, x, y, gap, down=False, climb=False):
    """Items left to right from x, their backs on y. "TIE" is the tie of the row's kind
    and "TIE:ntap1" names one. In a band that faces down, every item but a capacitor is
    turned over about its own middle so that its terminals face the channel below.
    climb takes the Metal2 terminals up to Metal4, which drop to the channel over the
    wiring below."""
    placed = []
    for entry in entries:
        name, _, parts = entry.partition("/")
        if name.startswith("TIE"):
            tie = name.partition(":")[2] or ("ntap1" if kind == "pmos" else "ptap1")
            device = {"model": tie, "nets": ["VDD" if tie == "ntap1" else "VSS"]}
        else:
            device = stack_device(devices, entry)

        def draw(target):
            model = device["model"]
            if model in ("ptap1", "ntap1"):
                return draw_tap(target, model, device["nets"][0], x, y)
            if model.startswith("sg13_"):
                return draw_mos(target, name, device, x, y, int(parts or 1),
                                long_pads=True, top_vias=True)[0]
            if model.startswith("cap_"):
                return draw_capacitor(target, name, device, x, y)
            return draw_resistor(target, name, device, x, y)

        if down and not device["model"].startswith("cap_"):
            trial = draw(Canvas("scratch"))
            axis = snap(trial.box.bottom + trial.box.top) / 2
            canvas.flip_y = axis
            item = draw(canvas)
            canvas.flip_y = None
            for terminal in item.terminals:
                terminal.y = snap(2 * axis - terminal.y)
            item.active = [pya.DBox(b.left, 2 * axis - b.top, b.right, 2 * axis - b.bottom)
                           for b in (item.active or [])]
        else:
            item = draw(canvas)
        if climb:
            climb_terminals(canvas, [item])
        placed.append(item)
        x = item.box.right + gap

    active = [b for item in placed if item.kind in ("pmos", "ntap1") for b in (item.active or [])]
    if active:
        canvas.box(NWELL, min(b.left for b in active) - 0.31, min(b.bottom for b in active) - 0.31,
                   max(b.right for b in active) + 0.31, max(b.top for b in active) + 0.31)
    return placed


def strap_stack(canvas, x, y, first=METAL1):
    """Vias from a rail or a track at y up to the strap centred on x."""
    chain = [(METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3)]
    for metal, via in chain[[metal for metal, _ in chain].index(first):]:
        canvas.box(metal, x - STRAP / 2 + 0.1, y - 0.15, x + STRAP / 2 - 0.1, y + 0.15)
        for offset in (-0.6, 0.0, 0.6):
            canvas.square(via, x + offset, y, VIA)


def draw_rail(canvas, items, net, y, strap_x):
    """Joins the terminals of one row on net to a Metal1 rail at y that runs to the
    strap, and takes them off the row's terminals."""
    xs = [strap_x]
    for item in items:
        for terminal in [t for t in item.terminals if t.net == net]:
            canvas.vertical(METAL2, terminal.x, terminal.y, y)
            canvas.via1(terminal.x, y)
            xs.append(terminal.x)
        item.terminals = [t for t in item.terminals if t.net != net]
    canvas.box(METAL1, min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
    strap_stack(canvas, strap_x, y)


def allocate_spines(wanted, blocked, low, high):
    """Spine x for each net, nearest its preferred x on a grid of SPINE_PITCH that no
    other spine or blocked wire on an overlapping range of channels takes. wanted maps
    a net to (preferred x, first channel, last channel); blocked lists (x, first, last)."""
    taken = list(blocked)
    spines = {}
    for net in sorted(wanted, key=lambda n: (wanted[n][2] - wanted[n][1], n), reverse=True):
        preferred, first, last = wanted[net]
        slots = [snap(low + k * SPINE_PITCH) for k in range(int((high - low) / SPINE_PITCH) + 1)]
        for x in sorted(slots, key=lambda s: abs(s - preferred)):
            if all(abs(x - other) >= SPINE_PITCH - 1e-6 or last < lo or hi < first
                   for other, lo, hi in taken):
                spines[net] = x
                taken.append((x, first, last))
                break
        else:
            raise LayoutError("no room for the spine of %s" % net)
    return spines


def pack_stack_tracks(spans):
    """Levels from the bottom for spans {net: (low, high)}: the first level on which a
    span keeps STACK_GAP from every other."""
    levels, level_of = [], {}
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        low, high = spans[net]
        for index, ends in enumerate(levels):
            if all(low - other_high >= STACK_GAP or other_low - high >= STACK_GAP
                   for other_low, other_high in ends):
                ends.append((low, high))
                level_of[net] = index
                break
        else:
            levels.append([(low, high)])
            level_of[net] = len(levels) - 1
    return level_of, len(levels)


def draw_stack(canvas, devices, rows, top, side, ports, gap=0.5):
    """Draws rows [(kind, entries)] from the bottom, the top band's entries above them
    and the side column's entries right of them, standing on the bottom row's back. Both
    the band and the column send their terminals on Metal4 to the last channel. Labels
    every port on a Metal4 stub at the bottom edge, VSS and VDD on their straps, and
    returns the x of each."""
    left = STRAP + 1.0

    def draw_all(target):
        placed = []
        y = 0.0
        for index, (kind, entries) in enumerate(rows):
            items = draw_line(target, devices, kind, entries, left, y, gap)
            placed.append(items)
            base = max(item.box.top for item in items) + STACK_MARGIN
            count = levels[index][1] if levels else 1
            if levels:
                for net, level in levels[index][0].items():
                    track_y[(index, net)] = snap(base + level * STACK_PITCH)
            y = snap(base + (count - 1) * STACK_PITCH + STACK_MARGIN + STACK_RAIL + 0.5)
        upper = draw_line(target, devices, "top", top, left, y, gap, down=True, climb=True)
        inner = max(item.box.right for items in placed + [upper] for item in items) + 1.0
        column = draw_line(target, devices, "side", side, inner, 0.0, gap, climb=True)
        return placed, upper + column, inner

    def channel_terminals(placed, extra):
        channels = []
        for index, ((kind, _), items) in enumerate(zip(rows, placed)):
            channels.append([t for item in items for t in item.terminals if t.net != RAIL_OF[kind]])
        channels[-1] += [t for item in extra for t in item.terminals]
        return channels

    # Terminal x from a scratch pass, which gives the same x as the real rows
    levels, track_y = [], {}
    placed, extra, inner = draw_all(Canvas("scratch"))
    right = max(item.box.right for items in placed + [extra] for item in items) + 1.0
    vss_x, vdd_x = STRAP / 2, right + STRAP / 2
    channels = channel_terminals(placed, extra)

    # Spines, each near its terminals in the channel where they lie closest together
    reach = {}
    for index, terminals in enumerate(channels):
        for terminal in terminals:
            reach.setdefault(terminal.net, set()).add(index)
    wanted = {}
    for net, found in reach.items():
        if net in ("VSS", "VDD") or (len(found) < 2 and net not in ports):
            continue
        groups = [[t.x for t in channels[index] if t.net == net] for index in sorted(found)]
        xs = min(groups, key=lambda group: max(group) - min(group))
        wanted[net] = (sum(xs) / len(xs), -1 if net in ports else min(found), max(found))
    drops = [(t.x, len(rows) - 1, len(rows) - 1) for t in channels[-1] if t.layer == METAL4]
    spines = allocate_spines(wanted, drops, left, inner - 1.5)

    # Tracks
    for index, terminals in enumerate(channels):
        spans = {}
        for terminal in terminals:
            spans.setdefault(terminal.net, []).append(terminal.x)
        for net, xs in spans.items():
            if net in spines and wanted[net][1] <= index <= wanted[net][2]:
                xs.append(spines[net])
            if net in ("VSS", "VDD"):
                xs.append(vss_x if net == "VSS" else vdd_x)
            low, high = min(xs), max(xs)
            spans[net] = (low, max(high, low + 1.0))
        levels.append(pack_stack_tracks(spans))

    # Rows, rails and channels
    placed, extra, _ = draw_all(canvas)
    for (kind, _), items in zip(rows, placed):
        back = min(item.box.bottom for item in items)
        draw_rail(canvas, items, RAIL_OF[kind], back - STACK_RAIL,
                  vss_x if RAIL_OF[kind] == "VSS" else vdd_x)
    channels = channel_terminals(placed, extra)
    bottom = -STACK_RAIL - 1.0

    # Wiring
    for index, terminals in enumerate(channels):
        for net in levels[index][0]:
            ty = track_y[(index, net)]
            xs = [t.x for t in terminals if t.net == net]
            if net in spines and wanted[net][1] <= index <= wanted[net][2]:
                xs.append(spines[net])
                canvas.via3(spines[net], ty)
            if net in ("VSS", "VDD"):
                strap_x = vss_x if net == "VSS" else vdd_x
                xs.append(strap_x)
                strap_stack(canvas, strap_x, ty, first=METAL3)
            low, high = min(xs), max(max(xs), min(xs) + 1.0)
            canvas.box(METAL3, low - 0.145, ty - WIRE / 2, high + 0.145, ty + WIRE / 2)
        for terminal in terminals:
            ty = track_y[(index, terminal.net)]
            layer = terminal.layer
            canvas.vertical(layer, terminal.x, terminal.y, ty)
            (canvas.via2 if layer == METAL2 else canvas.via3)(terminal.x, ty)
    top_track = max(track_y.values())
    for net, x in spines.items():
        ys = [track_y[(index, net)] for index in range(len(rows)) if (index, net) in track_y]
        if net in ports:
            canvas.box(METAL4, x - PORT_WIRE / 2, bottom, x + PORT_WIRE / 2, max(ys) + 0.145)
            canvas.text(METAL4_TEXT, net, x, bottom + 0.5)
        else:
            canvas.vertical(METAL4, x, min(ys), max(ys))
    for net, x in (("VSS", vss_x), ("VDD", vdd_x)):
        canvas.box(METAL4, x - STRAP / 2, bottom, x + STRAP / 2, top_track + 0.5)
        canvas.text(METAL4_TEXT, net, x, bottom + 0.5)
    missing = [net for net in ports if net not in spines and net not in ("VSS", "VDD")]
    if missing:
        raise LayoutError("ports with no spine: %s" % " ".join(missing))
    return dict(spines, VSS=vss_x, VDD=vdd_x)

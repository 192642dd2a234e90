import math
import os
import re

import pya

ROOT = os.getcwd()
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL_GDS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
OUTPUT = os.path.join(ROOT, "build/gds/mdac_core.gds")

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
TRACK_PITCH = 1.0
SPINE_STEP = 0.6            # Metal4 and Metal5 spines alternate
DEVICE_GAP = 1.2
MAX_LEG = 40.0              # longest straight resistor leg
TAP_SPACING = 10.0          # latch-up asks for a tie within 20 um
ROW_GAP = 1.5
CHANNEL_MARGIN = 1.2
TWIST_CLIMB = 0.0           # the axis, kept free of spines
TWIST_PASS = 1.2
AXIS_GAP = 2.2              # keeps drops clear of the twists


class LayoutError(Exception):
    """Stops the run. KLayout exits with 0 on SystemExit, so that is never raised."""


# NETLIST
def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        with open(path) as handle:
            for raw in handle:
                line = raw.split(";")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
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
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("mdac_core")
        self.layers = {}
        self.mirrored = False      # draws x as -x, for the right half of a row

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(spec[0], spec[1])
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        if self.mirrored:
            x0, x1 = -x0, -x1
        self.top.shapes(self.layer(spec)).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, spec, x, y, size):
        x, y = snap(x), snap(y)
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, spec, name, x, y):
        x = -x if self.mirrored else x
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

    def place(self, cell, x, y, mirror=False):
        rotation = pya.DTrans.M0 if mirror else pya.DTrans.R0
        trans = pya.DTrans(rotation, snap(x), snap(y))
        if self.mirrored:
            trans = pya.DTrans(pya.DTrans.M90) * trans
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


def draw_mos(canvas, name, device, x, y, parts, swap=False):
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
            sy = snap(finger / 2 + dy)
            canvas.via1(sx, sy)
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


def draw_resistor(canvas, name, device, x, y):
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


# FLOOR PLAN
# Rows from the bottom, each split by "|" about the mirror axis, where the spines run.
# The right half of a row is read from its outer end and drawn as the mirror image of
# the left, so every pair of devices sits mirrored. Bias devices, which have no
# partner, come last. "NAME/k" draws one k-th of a device. Devices between "+" and "|"
# sit in the corridor next to the axis. A switch between a pair of nets is split there,
# its right half with source and drain exchanged, so that the two nets cross over in a
# short run. The first-stage clear and reset switches are equal in size, so each takes
# one side whole, which halves the drops of D1P and D1N that run side by side. The
# input pair is drawn ABBA on each side, which keeps one centroid and mirrors XP onto
# XN. The bleed XMBL sits next to the sense resistors to keep its gate node CMG short.
NETWORK_ROWS = [
    ("nmos", ["XTPP", "XIN1P", "XIN2P", "XRNP", "XFNP", "+", "XON/2", "XZN/2", "|",
              "XZN/2", "XON/2", "+", "XFNN", "XRNN", "XIN2N", "XIN1N", "XTPN"]),
    ("pmos", ["XIP1P", "XIP2P", "XRPP", "XFPP", "+", "XOP/2", "XZP/2", "|",
              "XZP/2", "XOP/2", "+", "XFPN", "XRPN", "XIP2N", "XIP1N"]),
    ("cap", ["DUMMY:XC1P", "XC1P", "XC2P", "|", "XC2N", "XC1N", "DUMMY:XC1N"]),
]
OTA_ROWS = [
    ("pmos", ["XM1P/4", "XM1N/4", "XM1N/4", "XM1P/4", "|", "XM1N/4", "XM1P/4", "XM1P/4", "XM1N/4"]),
    ("pmos", ["XMQP", "XMPP", "XM3P", "XMB", "XMBN", "XMBC", "+", "XCLP", "|",
              "XRDP", "+", "XMT", "XMQD", "XMPD", "XM3N", "XMPN", "XMQN"]),
    ("nmos", ["XMSP", "XMCP", "XM2P", "XMND", "+", "XCLN", "|",
              "XRDN", "+", "XMCD", "XMNL", "XMNP", "XM2N", "XMCN", "XMSN"]),
    ("res", ["XRZP", "XRSP", "XMBL", "XRCD", "|", "XRQD", "XRSN", "XRZN"]),
    ("cap", ["XCCP", "XCMP", "XCRP", "XCSP", "|", "XCSN", "XCRN", "XCMN", "XCCN"]),
    ("nmos", ["XSAPN", "XSCPN", "XSMPN", "XSBPN", "XROPN", "|",
              "XRCN", "XIR", "XRONN", "XSBNN", "XSMNN", "XSCNN", "XSANN"]),
    ("pmos", ["XSAPP", "XSCPP", "XSMPP", "XSBPP", "XROPP", "|",
              "XRCP", "XRONP", "XSBNP", "XSMNP", "XSCNP", "XSANP"]),
]
BIAS_ROOM = {"XMBL", "XMND", "XMCD", "XMNL", "XMNP", "XMB", "XMBN", "XMBC", "XMPD", "XMQD",
             "XRCD", "XRQD"}
INTERNAL_LABELS = {"XP": "XP", "XN": "XN", "XOTA.VC": "VC"}

# NET CLASSES
MIRRORED_NETS = [("XP", "XN"), ("VIP", "VIN"), ("OUTP", "OUTN"), ("SP", "SN"), ("SP_B", "SN_B"),
                 ("XNET.B1P", "XNET.B1N"), ("XNET.B2P", "XNET.B2N"), ("XOTA.FP", "XOTA.FN"),
                 ("XOTA.QP", "XOTA.QN"), ("XOTA.D1P", "XOTA.D1N"), ("XOTA.ZP", "XOTA.ZN"),
                 ("XOTA.RBP", "XOTA.RBN"), ("XOTA.RTP", "XOTA.RTN")]
MIRROR = dict(MIRRORED_NETS + [(n, p) for p, n in MIRRORED_NETS])
CLOCKS = {"SE", "S", "S_B", "A", "A_B", "SP", "SP_B", "SN", "SN_B", "SZ", "SZ_B", "RSTA",
          "XOTA.RSTA_B"}
QUIET = {"VSS", "VDD", "VCMI", "VCMO", "IB", "VREFP", "VREFN", "XOTA.VBN", "XOTA.VCN",
         "XOTA.VCP", "XOTA.VBPL", "XOTA.SCN", "XOTA.SCP"}
# Twisted pairs cross next to the spines on and beside the axis, so those are quiet
AXIS_SPINES = ["VSS", "VDD", "XOTA.VBN"]
SHIELD = "VSS"
# Left spines of the pairs from the middle out. XP runs between the plates of C1 and
# C2, so that it adds equally to both, and away from OUTP, which would add to C2 alone,
# and from VIP.
PAIR_SPINES = ["OUTP", "XOTA.RTP", "XOTA.RBP", "XOTA.D1P", "VIP", "XOTA.FP", "XNET.B1P", "XP",
               "XNET.B2P"]
SENSITIVE = {"XP", "XN", "VIP", "VIN", "XNET.B1P", "XNET.B1N", "XNET.B2P", "XNET.B2N",
             "XOTA.D1P", "XOTA.D1N", "XOTA.FP", "XOTA.FN", "XOTA.ZP", "XOTA.ZN"}


def mirror(net):
    return MIRROR.get(net, net)


def rank(net):
    """Clocks take the tracks nearest the devices and the summing and first-stage nodes
    the farthest, with the quiet nets between them, so that no clock track runs beside
    a sensitive one. The first-stage outputs go on top, away from OUTP and OUTN, which
    would otherwise bypass the zero resistors."""
    if net in CLOCKS:
        return 0
    if net in QUIET:
        return 1
    if net in ("XOTA.D1P", "XOTA.D1N"):
        return 4
    return 3 if net in SENSITIVE else 2


def well_of(device):
    return device["nets"][3]


def device_of(devices, entry):
    """"DUMMY:NAME" is a copy of NAME with every terminal on VSS."""
    name = entry.split("/")[0]
    if name.startswith("DUMMY:"):
        model = devices[name[len("DUMMY:"):]]
        return dict(model, name=name, nets=["VSS"] * len(model["nets"]))
    return devices[name]


def groups(names):
    """The left half from the outer end in, as the group at the row's side and the group
    next to the axis, and the right half the same way."""
    split = names.index("|")
    sides = []
    for half in (names[:split], names[split + 1:][::-1]):
        cut = half.index("+") if "+" in half else len(half)
        sides.append((half[:cut], half[cut + 1:]))
    return sides


def halves(names):
    return [outer + inner for outer, inner in groups(names)]


def reflect(item):
    box = item.box
    item.box = pya.DBox(-box.right, box.bottom, -box.left, box.top)
    for terminal in item.terminals:
        terminal.x = -terminal.x
    if item.active:
        item.active = [pya.DBox(-b.right, b.bottom, -b.left, b.top) for b in item.active]
    return item


def draw_group(canvas, devices, kind, names, x, y, lift=0.0, right=False, ties=True):
    """Draws one half of a row from its outer end x towards the axis, with ties, unless
    ties is False, at each end and at least every TAP_SPACING. The right half is drawn as
    the left and reflected. Transistors in a resistor row are lifted by lift to sit under
    the channel."""
    placed = []
    tap_kind = {"nmos": "ptap1", "res": "ptap1", "pmos": "ntap1"}.get(kind) if ties else None
    tap_net = "VSS" if kind != "pmos" else well_of(device_of(devices, names[0]))
    canvas.mirrored = right
    last_tap = x
    if tap_kind:
        placed.append(draw_tap(canvas, tap_kind, tap_net, x, y + lift))
        x = placed[-1].box.right + DEVICE_GAP
    for entry in names:
        name, _, parts = entry.partition("/")
        device = device_of(devices, entry)
        if name in BIAS_ROOM:
            x += 2.0
        if tap_kind and x - last_tap > TAP_SPACING:
            placed.append(draw_tap(canvas, tap_kind, tap_net, x, y + lift))
            last_tap = x
            x = placed[-1].box.right + DEVICE_GAP
        if device["model"].startswith("sg13_"):
            drain, source = device["nets"][0], device["nets"][2]
            swap = right and drain != source and mirror(drain) == source
            item, bulk = draw_mos(canvas, name, device, x, y + lift, int(parts or 1), swap)
            if kind == "pmos" and bulk != tap_net:
                raise LayoutError("%s: a PMOS row holds one well, on %s" % (name, tap_net))
        elif device["model"] == "sg13g2_inv_1":
            x += 1.0
            item = draw_inverter(canvas, device, x, y)
        elif kind == "res":
            item = draw_resistor(canvas, name, device, x, y)
        else:
            item = draw_capacitor(canvas, name, device, x, y)
        placed.append(item)
        x = item.box.right + DEVICE_GAP
        if name in BIAS_ROOM:
            x += 2.0
    if tap_kind:
        placed.append(draw_tap(canvas, tap_kind, tap_net, x, y + lift))
    canvas.mirrored = False
    return [reflect(item) for item in placed] if right else placed


def draw_row(canvas, devices, kind, names, y, corridor):
    (left, left_inner), (right, right_inner) = groups(names)

    # Transistors in a resistor row are lifted to the height of its tallest resistor
    scratch = Canvas()
    lift = 0.0
    if kind == "res":
        entries = [device_of(devices, entry) for entry in left + right]
        tallest = max(resistor_cell(scratch, d).dbbox().height() for d in entries
                      if not d["model"].startswith("sg13_"))
        lift = snap(tallest - 4.0)

    # Both halves start at the same distance from the axis
    width = 0.0
    for half in (left, right):
        trial = draw_group(scratch, devices, kind, half, 0.0, 0.0, lift)
        width = max(width, max(item.box.right for item in trial))
    start = snap(-corridor / 2 - width)
    placed = draw_group(canvas, devices, kind, left, start, y, lift)
    placed += draw_group(canvas, devices, kind, right, start, y, lift, right=True)

    # The switches in the corridor end AXIS_GAP short of the axis, with no ties of their own
    if left_inner:
        trial = draw_group(scratch, devices, kind, left_inner, 0.0, 0.0, lift, ties=False)
        inner = snap(-AXIS_GAP - max(item.box.right for item in trial))
        if inner < -corridor / 2 + DEVICE_GAP:
            raise LayoutError("the switches next to the axis do not fit in the corridor")
        placed += draw_group(canvas, devices, kind, left_inner, inner, y, lift, ties=False)
        placed += draw_group(canvas, devices, kind, right_inner, inner, y, lift, right=True,
                             ties=False)

    # One well under the whole PMOS row, across the corridor
    if kind == "pmos":
        active = [b for item in placed for b in (item.active or [])]
        canvas.box(NWELL, min(b.left for b in active) - 0.31, min(b.bottom for b in active) - 0.31,
                   max(b.right for b in active) + 0.31, max(b.top for b in active) + 0.31)
    return placed


def entry_nets(devices, kind, entry):
    device = device_of(devices, entry)
    if kind == "res" and not device["model"].startswith("sg13_"):
        return set(device["nets"][:2])
    return set(device["nets"])


def channel_sides(devices, plan, index):
    """The nets on the channel above a row, each with the halves it is reached from: the
    row's own terminals and, below a capacitor row, the capacitors' plates."""
    kind, names = plan[index]
    served = [(kind, names)]
    if index + 1 < len(plan) and plan[index + 1][0] == "cap":
        served.append(plan[index + 1])
    sides = {}
    for row_kind, row_names in served:
        for side, half in zip("LR", halves(row_names)):
            for entry in half:
                for net in entry_nets(devices, row_kind, entry):
                    sides.setdefault(net, set()).add(side)
            if row_kind in ("nmos", "res"):
                sides.setdefault("VSS", set()).add(side)
    return sides


def channel_levels(sides, left_of, slots):
    """Tracks of a channel from the bottom, each as the nets it carries on the left and
    on the right half. A net reached from one half only shares its track with its mirror
    image on the other. A pair reached from both halves takes two tracks and changes
    places at the axis, so that each net sees what its mirror image sees."""
    levels = []
    alone = {"L": [], "R": []}
    for net in sorted(sides):
        partner = mirror(net)
        group = [(net, net)]
        if partner != net and partner in sides:
            first, second = (net, partner) if left_of[net] else (partner, net)
            if sides[first] == {"L"} and sides[second] == {"R"}:
                group = [(first, second)] if net == first else []
            elif sides[first] == sides[second] == {"L", "R"}:
                group = [(first, second), (second, first)] if net == first else []
        if group == [(net, net)] and len(sides[net]) == 1:
            alone[min(sides[net])].append(net)
        elif group:
            levels.append((rank(net), net, group))

    # Nets with no mirror image on one half only take the tracks nearest the devices,
    # where no pair runs beside them. A left and a right one share a track where their
    # spines keep them apart.
    def order(net):
        return rank(net), net

    lefts = sorted((net for net in alone["L"] if all(slot < 0 for slot in slots.get(net, []))),
                   key=order)
    rights = sorted((net for net in alone["R"] if all(slot > 0 for slot in slots.get(net, []))),
                    key=order)
    shared = list(zip(lefts, rights))
    paired = {net for level in shared for net in level}
    single = sorted(set(alone["L"] + alone["R"]) - paired, key=order)
    ordered = shared + [(net, net) for net in single]
    ordered += [level for _, _, group in sorted(levels) for level in group]

    # The summing nodes run over a shield, not beside a plate of C2, which would add to
    # C2 alone and lower the stage gain
    if ("XP", "XN") in ordered and (SHIELD, SHIELD) in ordered:
        ordered.remove((SHIELD, SHIELD))
        ordered.insert(ordered.index(("XP", "XN")), (SHIELD, SHIELD))
    return ordered


def spine_slots(spine_nets, left_of):
    """Spine positions in steps from the axis, which stays free for the twists. Nets
    with no mirror image fill the middle, AXIS_SPINES nearest the axis, then clocks,
    with quiet nets outermost. Mirrored pairs sit at equal distances on either side in
    the order of PAIR_SPINES."""
    paired = {net for net in spine_nets if mirror(net) != net and mirror(net) in spine_nets}
    position = {0: 0, 2: 1, 3: 2, 4: 2, 1: 3}    # of each rank, quiet last
    position.update({net: -len(AXIS_SPINES) + i for i, net in enumerate(AXIS_SPINES)})
    middle = sorted((net for net in spine_nets if net not in paired),
                    key=lambda net: (position.get(net, position[rank(net)]), net))
    slots = {}
    for i, net in enumerate(middle):
        slots.setdefault(net, []).append((i // 2 + 1) * (-1 if i % 2 else 1))
    reach = max([abs(slot) for net_slots in slots.values() for slot in net_slots] + [0])

    # A shield and a free slot keep the unequal middle away from the pairs
    slots.setdefault(SHIELD, []).extend([-reach - 1, reach + 1])
    reach += 2
    lefts = {net for net in paired if left_of[net]}
    if lefts != set(PAIR_SPINES):
        raise LayoutError("PAIR_SPINES lists %s, but the spines of pairs are %s"
                          % (" ".join(sorted(PAIR_SPINES)), " ".join(sorted(lefts))))
    for left in PAIR_SPINES:
        right = mirror(left)
        reach += 1
        slots[left], slots[right] = [-reach], [reach]
    return slots, reach


def sides_of_pairs(all_sides):
    """Which net of each mirrored pair keeps to the left half: the one seen there alone,
    else the first of MIRRORED_NETS."""
    left_of = {}
    for first, second in MIRRORED_NETS:
        alone = set()
        for sides in all_sides:
            for net, side in ((first, "L"), (first, "R"), (second, "L"), (second, "R")):
                if sides.get(net) == {side}:
                    alone.add((net, side))
        if alone & {(first, "R"), (second, "L")}:
            if alone & {(first, "L"), (second, "R")}:
                raise LayoutError("%s and %s each reach both halves alone" % (first, second))
            first, second = second, first
        left_of[first], left_of[second] = True, False
    return left_of


def main():
    cells = os.path.join(ROOT, "cells")
    subcircuits = read_subcircuits([os.path.join(cells, f) for f in
                                    ("mdac_core.spice", "ota.spice", "mdac_network.spice")])
    ports = subcircuits["mdac_core"]["ports"]
    devices = flatten(subcircuits, "mdac_core")
    wanted = {entry.split("/")[0] for _, names in NETWORK_ROWS + OTA_ROWS for entry in names}
    missing = sorted(set(devices) - wanted - {n for n in devices if devices[n]["model"] == "cparasitic"})
    if missing:
        raise LayoutError("devices with no place in the floor plan: %s" % " ".join(missing))

    plan = NETWORK_ROWS + OTA_ROWS
    sides_of = {index: channel_sides(devices, plan, index)
                for index, (kind, _) in enumerate(plan) if kind != "cap"}
    left_of = sides_of_pairs(sides_of.values())
    channels_of = {}
    for index, sides in sides_of.items():
        for net in sides:
            channels_of.setdefault(net, set()).add(index)
    spine_nets = {net: rows_in for net, rows_in in channels_of.items() if len(rows_in) > 1}
    slots, reach = spine_slots(spine_nets, left_of)
    levels_of = {index: channel_levels(sides, left_of, slots) for index, sides in sides_of.items()}
    corridor = snap((2 * reach + 2) * SPINE_STEP + 4.0)

    canvas = Canvas()
    rows = []
    y = 0.0
    for index, (kind, names) in enumerate(plan):
        placed = draw_row(canvas, devices, kind, names, y, corridor)
        rows.append((kind, placed))
        top = max(item.box.top for item in placed)
        if kind == "cap":
            y = top + ROW_GAP
            continue
        y = top + ROW_GAP + (len(levels_of[index]) - 1) * TRACK_PITCH + 2 * CHANNEL_MARGIN + ROW_GAP

    # CHANNELS
    # Each non-capacitor row sends its terminals up on Metal2 to a channel of Metal3 tracks
    # above it, and a capacitor row sends its own down on Metal4 into the channel below.
    channels = []
    for index, (kind, placed) in enumerate(rows):
        if kind == "cap":
            continue
        terminals = [t for item in placed for t in item.terminals]
        if index + 1 < len(rows) and rows[index + 1][0] == "cap":
            terminals += [t for item in rows[index + 1][1] for t in item.terminals]
        top = max(item.box.top for item in placed)
        tracks = {}
        for level, (left, right) in enumerate(levels_of[index]):
            track_y = top + ROW_GAP + CHANNEL_MARGIN + TRACK_PITCH * level
            tracks[(left, "L")] = tracks[(right, "R")] = track_y
        unplanned = {t.net for t in terminals} - {net for net, _ in tracks}
        if unplanned:
            raise LayoutError("channel %d has no track for %s" % (index, " ".join(sorted(unplanned))))
        channels.append((terminals, tracks, levels_of[index]))

    # SPINES
    # Spines alternate between Metal4 and Metal5, so that each layer keeps twice the step,
    # and a mirrored pair is on one layer
    spines = {net: [snap(slot * SPINE_STEP) for slot in net_slots] for net, net_slots in slots.items()}
    spine_layer = {snap(slot * SPINE_STEP): METAL4 if slot % 2 == 0 else METAL5
                   for net_slots in slots.values() for slot in net_slots}

    # TRACKS
    # A twisted pair crosses at the axis: the net that starts low on the left climbs on
    # Metal4 at TWIST_CLIMB, and its mirror image passes under it on Metal2 between
    # -TWIST_PASS and TWIST_PASS.
    labelled = {}
    spine_ys = {}
    for index, (terminals, tracks, levels) in enumerate(channels):
        twists = [(left, right) for level, (left, right) in enumerate(levels[:-1])
                  if left != right and levels[level + 1] == (right, left)]
        climbing = {left for left, _ in twists}
        passing = {right for _, right in twists}
        for left, right in levels:
            spans = []
            for net, side in ((left, "L"), (right, "R")):
                if spans and left == right:
                    break
                xs = [t.x for t in terminals if t.net == net and (left == right or (t.x < 0) == (side == "L"))]
                xs += [x for x in spines.get(net, []) if left == right or (x < 0) == (side == "L")]
                if net in climbing:
                    xs.append(TWIST_CLIMB)
                elif net in passing:
                    xs.append(TWIST_PASS if side == "R" else -TWIST_PASS)
                track_y = tracks[(net, side)]
                for x in spines.get(net, []):
                    if min(xs) <= x <= max(xs):
                        spine_ys.setdefault(x, []).append(track_y)
                        canvas.via3(x, track_y)
                        if spine_layer[x] == METAL5:
                            canvas.square(METAL4, x, track_y, 0.39)
                            canvas.square(VIA4, x, track_y, VIA)
                low, high = min(xs), max(xs)
                if high - low < 1.0:
                    if high > 0:
                        low = high - 1.0
                    else:
                        high = low + 1.0
                spans.append((low, high))
                canvas.box(METAL3, low - 0.145, track_y - WIRE / 2, high + 0.145, track_y + WIRE / 2)
                labelled.setdefault(net, (low, track_y))
            if len(spans) == 2 and spans[0][1] + 0.145 + 0.21 > spans[1][0] - 0.145:
                raise LayoutError("channel %d: %s and %s meet on their shared track" % (index, left, right))

        for left, right in twists:
            low_y, high_y = tracks[(left, "L")], tracks[(right, "L")]
            canvas.vertical(METAL4, TWIST_CLIMB, low_y, high_y)
            canvas.via3(TWIST_CLIMB, low_y)
            canvas.via3(TWIST_CLIMB, high_y)
            canvas.via2(-TWIST_PASS, high_y)
            canvas.vertical(METAL2, -TWIST_PASS, low_y, high_y)
            canvas.box(METAL2, -TWIST_PASS, low_y - WIRE / 2, TWIST_PASS + 0.145, low_y + WIRE / 2)
            canvas.via2(TWIST_PASS, low_y)

        for terminal in terminals:
            track_y = tracks[(terminal.net, "L" if terminal.x < 0 else "R")]
            if terminal.layer == METAL2:
                canvas.vertical(METAL2, terminal.x, terminal.y, track_y)
                canvas.via2(terminal.x, track_y)
            else:
                canvas.vertical(METAL4, terminal.x, terminal.y, track_y)
                canvas.via3(terminal.x, track_y)

    for net, xs in spines.items():
        for x in xs:
            if len(spine_ys.get(x, [])) < 2:
                raise LayoutError("the spine of %s at %g um meets fewer than two of its tracks" % (net, x))
            canvas.vertical(spine_layer[x], x, min(spine_ys[x]), max(spine_ys[x]))

    # LABELS
    for net in ports:
        if net not in labelled:
            raise LayoutError("port %s has no wire" % net)
    for net, (x, y) in labelled.items():
        name = net if net in ports else INTERNAL_LABELS.get(net)
        if name:
            canvas.text(METAL3_TEXT, name, x, y)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    print("wrote %s, %d devices" % (OUTPUT, len(devices)))


main()

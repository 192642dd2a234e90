import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from drawing import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL3_TEXT, METAL4, NWELL, ROOT,  # noqa: E402
                     WIRE, Canvas, LayoutError, Terminal, build_mos, draw_mos, draw_tap,
                     read_subcircuits, reflect, snap)

OUTPUT = os.path.join(ROOT, "build/gds/comparator.gds")

# FLOOR PLAN RULES IN UM
DEVICE_GAP = 0.5
AXIS_GAP = 1.7              # room for the axis tie, and drops clear of the twists
ROW_GAP = 0.15
CHANNEL_MARGIN = 0.1
TRACK_PITCH = 1.0
RAIL_PITCH = 0.6            # the rail moves with no signal, so it stands closer
TWIST_PASS = 0.8
TRACK_GAP = 0.5             # track ends on one height, Metal3 spacing included

# FLOOR PLAN
# The input row, split by "|" about the mirror axis and read left to right. Every
# device on the right is the mirror image of the one at the same distance on the left,
# with the nets of each pair exchanged. The four input devices are halved and placed
# so that the two drains see one centroid: XINP and XREFN stand at the first and fourth
# place from the outer end on the left and at the second and third on the right. The
# cancel devices are the size of a halved input device and stand beyond the input
# devices. "DUMMY:NAME" is a copy of NAME with every
# terminal on the row's rail.
ROWS = [
    ("nmos", ["DUMMY:XCANCELREFN", "XCANCELREFN", "XCANCELINP", "XINP/2", "XINN/2", "XREFP/2",
              "XREFN/2", "XTAIL/2", "|", "XTAIL/2", "XREFP/2", "XREFN/2", "XINP/2", "XINN/2",
              "XCANCELINN", "XCANCELREFP", "DUMMY:XCANCELREFP"]),
]
RAIL = {"nmos": "VSS", "pmos": "VDD"}
TIE = {"nmos": "ptap1", "pmos": "ntap1"}

# NET CLASSES
MIRRORED_NETS = [("drainp", "drainn"), ("INP", "INN"), ("REFP", "REFN")]
MIRROR = dict(MIRRORED_NETS + [(n, p) for p, n in MIRRORED_NETS])
# Tracks above the rail, from the devices up, with the drain nodes nearest
TRACK_ORDER = ["drainp", "tail", "INP", "REFP", "CLK"]

def mirror(net):
    return MIRROR.get(net, net)


def device_of(devices, entry, rail):
    name = entry.split("/")[0]
    if name.startswith("DUMMY:"):
        model = devices[name[len("DUMMY:"):]]
        return dict(model, name=name, nets=[rail] * len(model["nets"]))
    return devices[name]


def halves(names):
    """Both halves of a row, each from the axis outwards."""
    split = names.index("|")
    return names[:split][::-1], names[split + 1:]


# ROWS
def draw_half(canvas, devices, kind, entries, y, right):
    """One half from the axis outwards with a tie at its outer end, drawn as a left half
    and reflected when right is set."""
    rail = RAIL[kind]
    scratch = Canvas("scratch")
    canvas.mirrored = right
    placed = []
    x = -AXIS_GAP
    for entry in entries:
        name, _, parts = entry.partition("/")
        device = device_of(devices, entry, rail)
        trial, _ = draw_mos(scratch, name, device, 0.0, 0.0, int(parts or 1))
        x = snap(x - trial.box.width())
        item, bulk = draw_mos(canvas, name, device, x, y, int(parts or 1), long_pads=True, top_vias=True)
        if bulk != rail:
            raise LayoutError("%s: its bulk %s is not the rail of its row" % (name, bulk))
        placed.append(item)
        x -= DEVICE_GAP
    tie_width = draw_tap(scratch, TIE[kind], rail, 0.0, 0.0).box.width()
    placed.append(draw_tap(canvas, TIE[kind], rail, snap(x - tie_width), y))
    canvas.mirrored = False
    return [reflect(item) for item in placed] if right else placed


def draw_row(canvas, devices, kind, names, y):
    left, right = halves(names)
    placed = draw_half(canvas, devices, kind, left, y, False)
    placed += draw_half(canvas, devices, kind, right, y, True)

    # A tie on the axis keeps every device within latch-up reach of one
    tie_width = draw_tap(Canvas("scratch"), TIE[kind], RAIL[kind], 0.0, 0.0).box.width()
    placed.append(draw_tap(canvas, TIE[kind], RAIL[kind], snap(-tie_width / 2), y))

    if kind == "pmos":
        active = [b for item in placed for b in (item.active or [])]
        canvas.box(NWELL, min(b.left for b in active) - 0.31, min(b.bottom for b in active) - 0.31,
                   max(b.right for b in active) + 0.31, max(b.top for b in active) + 0.31)
    return placed


def row_sides(devices, kind, names):
    """The nets of a row's terminals, each with the halves it is reached from."""
    sides = {RAIL[kind]: {"L", "R"}}
    for side, half in zip("LR", halves(names)):
        for entry in half:
            device = device_of(devices, entry, RAIL[kind])
            for net in device["nets"][:3]:
                sides.setdefault(net, set()).add(side)
    return sides


# CHANNELS
def channel_levels(sides, rail):
    """Tracks from the bottom, each as the nets it carries on the left and on the right.
    The rail is nearest the devices, so that the tie on the axis reaches it below the
    twists, and the other nets follow in the order of TRACK_ORDER. A pair reached from
    one half each shares a track. A pair reached otherwise takes two tracks and changes
    places at the axis, so that each net sees what its mirror image sees."""
    unplanned = set(sides) - {rail} - {net for first in TRACK_ORDER for net in (first, mirror(first))}
    if unplanned:
        raise LayoutError("TRACK_ORDER leaves out %s" % " ".join(sorted(unplanned)))
    levels, twisted = [(rail, rail)], []
    for first in TRACK_ORDER:
        second = mirror(first)
        if first not in sides and second not in sides:
            continue
        if first == second:
            levels.append((first, first))
        elif sides.get(first, set()) <= {"L"} and sides.get(second, set()) <= {"R"}:
            levels.append((first, second))
        else:
            levels += [(first, second), (second, first)]
            twisted.append((first, second))
    return levels, twisted


def track_spans(level, terminals, twisted):
    """The nets of one level with the ends of their tracks, from their terminals and, for
    a twisted pair, the crossing on the axis."""
    climbing = {first for first, _ in twisted}
    passing = {second for _, second in twisted}
    left, right = level
    spans = []
    for net, side in ((left, "L"), (right, "R")):
        if spans and left == right:
            break
        own = left == right
        xs = [t.x for t in terminals if t.net == net and (own or (t.x < 0) == (side == "L"))]
        if net in climbing:
            xs.append(0.0)
        elif net in passing:
            xs.append(TWIST_PASS if side == "R" else -TWIST_PASS)
        if not xs:
            continue
        low, high = min(xs), max(xs)
        if high - low < 1.0:
            if high > 0:
                low = high - 1.0
            else:
                high = low + 1.0
        spans.append((net, side, xs, low, high))
    return spans


def pack(levels, spans, twisted):
    """Heights of the levels, in pitches. A level that clears every track of a lower one
    shares its height, so that the drops above it are shorter. The rail and the twisted
    pairs keep heights of their own."""
    crossing = {net for pair in twisted for net in pair}
    heights, taken = [], []
    for index, level in enumerate(levels):
        fixed = index == 0 or level[0] in crossing
        for height, ends in enumerate(taken):
            if fixed or height == 0:
                continue
            if all(low - other_high >= TRACK_GAP or other_low - high >= TRACK_GAP
                   for _, _, _, low, high in spans[index] for other_low, other_high in ends):
                heights.append(height)
                ends += [(low, high) for _, _, _, low, high in spans[index]]
                break
        else:
            heights.append(len(taken))
            taken.append([(low, high) for _, _, _, low, high in spans[index]] if index else
                         [(-1e9, 1e9)])
    return heights


def level_y(base, height):
    return snap(base + RAIL_PITCH + (height - 1) * TRACK_PITCH) if height else base



# LATCH AND OUTPUT BLOCK
# Above the input row's channel the latch, the set-reset latch and the ready gate are
# drawn as CMOS columns: an NMOS with its active top on the block's axis line and a PMOS
# drawn upside down above it, their gate straps joined by one poly bridge and their
# drains by Metal1 across the gap. Columns run from the mirror axis outwards, and the
# right half is the mirror image with the nets of each pair exchanged. Nets that leave a
# column ride Metal3 buses that cross the gap.
GAP = 1.6                   # NMOS active top to PMOS active bottom
LATCH_GATE = 0.6            # gate contacts of the latch columns from the axis
COLUMN_GAP = 0.5
COLUMNS = [                 # (NMOS, swapped, PMOS) of the left half, from the axis outwards
    ("XLATNP", False, "XLATPP"),
    (None, False, "XRSTOP"),
    (None, False, "XRSTDP"),
    ("XSTACKQ1", False, "XHOLDQ"),
    ("XSTACKQ2", True, "XSETQ"),
    (None, False, "XBALANCEQ"),
    ("XCLEARP2", False, "XREADYP2"),
    ("XCLEARP1", False, "XREADYP1"),
]
RIGHT_DEVICES = {"XLATNP": "XLATNN", "XLATPP": "XLATPN", "XRSTOP": "XRSTON", "XRSTDP": "XRSTDN",
                 "XSTACKQ1": "XSTACKQB1", "XHOLDQ": "XHOLDQB", "XSTACKQ2": "XSTACKQB2",
                 "XSETQ": "XSETQB", "XBALANCEQ": "XBALANCEQB", "XCLEARP2": "XCLEARN2",
                 "XREADYP2": "XREADYN2", "XCLEARP1": "XCLEARN1", "XREADYP1": "XREADYN1"}
BAR_Y = {"drainp": -2.5, "drainn": -2.5, "stackq": -1.5, "stackqb": -1.5, "clear": -0.8}
# RDY rides over the VDD rail, well clear of QB, because the two move in opposite
# directions at every decision and their coupling counts twice
BUS = {"clear": -1.7, "Q": -0.2, "outp": 0.55, "outn": 1.05, "QB": 2.0, "RDY": 4.15}
PIN_Y = GAP / 2
BAR = 0.25
VDD_RAIL = GAP + 2.35
VSS_RAIL = -3.3


def metal1(canvas, x0, y0, x1, y1):
    canvas.box(METAL1, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Column:
    """One CMOS column, drawn in left-half coordinates with its gate contacts at gate_x."""

    def __init__(self, canvas, devices, entry, gate_x, base, right):
        self.strips, self.gate = {}, {}
        self.pads = {}
        n_name, swap, p_name = entry
        if right:
            n_name, p_name = RIGHT_DEVICES.get(n_name), RIGHT_DEVICES[p_name]
            # The right clear devices have their drain on the clear bar and VSS on the other strip
            swap = swap or (n_name or "").startswith("XCLEARN")
        self.devices = []
        for name, flip in ((n_name, False), (p_name, True)):
            if name is None:
                continue
            cell, kind, strips, gates, nets, finger, _ = build_mos(canvas, name, devices[name], 1,
                                                                   swap and not flip)
            drain, gate, source, bulk = nets
            local_gate = strips[-1].center().x + 0.53
            dx = snap(gate_x - local_gate)
            if flip:
                dy = snap(base + GAP + finger)
                canvas.place(cell, dx, dy, mirror=True)
                strap = (base + GAP - 0.5, base + GAP - 0.12)
                lower, upper = base + GAP, base + GAP + finger
            else:
                dy = snap(base - finger)
                canvas.place(cell, dx, dy)
                strap = (base + 0.12, base + 0.5)
                lower, upper = base - finger, base
            canvas.box(GATPOLY, gates[0].left + dx, strap[0], gate_x + 0.15, strap[1])
            contact_y = snap((strap[0] + strap[1]) / 2)
            canvas.square(CONT, gate_x, contact_y, 0.16)
            canvas.square(METAL1, gate_x, contact_y, 0.31)
            key = "P" if flip else "N"
            self.pads[key] = contact_y
            self.gate[key] = gate
            self.strips[key] = [(snap(s.center().x + dx), source if index % 2 == 0 else drain)
                                for index, s in enumerate(strips)]
            self.devices.append((key, name, kind, lower, upper, finger,
                                 min(dx + cell.dbbox().left, gate_x - 0.2)))
        if "N" in self.gate and "P" in self.gate:
            canvas.box(GATPOLY, gate_x - 0.15, base + 0.5, gate_x + 0.15, base + GAP - 0.5)
        self.left = min(d[6] for d in self.devices)
        self.gate_x = gate_x


def column_width(devices, entry):
    scratch = Canvas("scratch")
    column = Column(scratch, devices, entry, 0.0, 0.0, False)
    return -column.left


class Block:
    def __init__(self):
        self.bus_pins = []          # (net, x, y)
        self.down = []              # Terminals to the input row's channel
        self.bars = {}              # net: [(x, y)] of strip ends on a bottom bar
        self.tops = {}              # net: [(x, y)] of PMOS strip ends on a top bar
        self.active = []


def draw_block_half(canvas, devices, base, right, block, reach):
    canvas.mirrored = right
    sign = -1 if right else 1

    def at(x):
        return -x if right else x

    gate_x = -LATCH_GATE
    columns = []
    for entry in COLUMNS:
        column = Column(canvas, devices, entry, gate_x, base, right)
        columns.append(column)
        gate_x = snap(column.left - COLUMN_GAP - 0.2)
    outer = columns[-1].left

    for column in columns:
        n_strips = dict((x, net) for x, net in column.strips.get("N", []))
        p_strips = dict((x, net) for x, net in column.strips.get("P", []))
        n_nets = set(n_strips.values())
        joined = {net for net in p_strips.values() if net in n_nets and net not in ("VDD", "VSS")}
        n_dev = [d for d in column.devices if d[0] == "N"]
        p_dev = [d for d in column.devices if d[0] == "P"]

        # Drains joined across the gap
        for net in joined:
            nx = [x for x, n in n_strips.items() if n == net][0]
            px = [x for x, n in p_strips.items() if n == net][0]
            if abs(nx - px) < 0.2:
                metal1(canvas, min(nx, px) - 0.08, base, max(nx, px) + 0.08, base + GAP)
            else:
                metal1(canvas, nx - 0.08, base, nx + 0.08, base + PIN_Y + 0.1)
                metal1(canvas, nx - 0.08, base + PIN_Y - 0.1, px + 0.08, base + PIN_Y + 0.1)
                metal1(canvas, px - 0.08, base + PIN_Y - 0.1, px + 0.08, base + GAP)
            pin_x = px if abs(nx - px) >= 0.2 else (nx + px) / 2
            pin_y = base + PIN_Y if abs(nx - px) < 0.2 else base + PIN_Y + 0.45
            block.bus_pins.append((net, at(pin_x), pin_y))
            canvas.via1(pin_x, pin_y)

        # NMOS strips
        for x, net in n_strips.items():
            lower = n_dev[0][3] if n_dev else base
            if net in joined:
                continue
            if net == "VSS":
                # Low on the strip, clear of the stub of the drain above
                y = snap(lower + 0.25 if base - lower >= 0.6 else base - 0.1)
                canvas.via1(x, y)
                if base - lower < 0.45:
                    canvas.box(METAL1, x - 0.105, y - 0.225, x + 0.105, y + 0.225)
                canvas.vertical(METAL2, x, y, base + VSS_RAIL + BAR / 2)
                canvas.via1(x, base + VSS_RAIL + BAR / 2)
            elif net in BAR_Y:
                metal1(canvas, x - 0.08, base + BAR_Y[net], x + 0.08, lower)
                block.bars.setdefault(net, []).append((x, base + BAR_Y[net]))
            else:
                metal1(canvas, x - 0.08, base, x + 0.08, base + PIN_Y + 0.145)
                canvas.via1(x, base + PIN_Y)
                block.bus_pins.append((net, at(x), base + PIN_Y))

        # PMOS strips
        for x, net in p_strips.items():
            if net in joined:
                continue
            upper = p_dev[0][4]
            if net == "VDD":
                metal1(canvas, x - 0.08, upper, x + 0.08, base + VDD_RAIL + 0.1)
            elif net in ("readyp", "readyn") or (net in ("Q", "QB") and p_dev[0][1].startswith("XBALANCE")):
                metal1(canvas, x - 0.08, upper, x + 0.08, upper + BAR)
                block.tops.setdefault((net, round(upper, 3)), []).append(x)
                if net in ("Q", "QB") and x == sorted(p_strips)[-1]:
                    metal1(canvas, x - 0.08, base + PIN_Y - 0.145, x + 0.08, base + GAP)
                    canvas.via1(x, base + PIN_Y)
                    block.bus_pins.append((net, at(x), base + PIN_Y))
            elif net in ("drainp", "drainn"):
                metal1(canvas, x - 0.08, base + PIN_Y - 0.145, x + 0.08, base + GAP)
                canvas.via1(x, base + PIN_Y)
                canvas.vertical(METAL2, x, base + PIN_Y, base - 2.5 + BAR / 2)
                if abs(x - reach["drain"]) < 0.6:
                    canvas.box(METAL2, min(x, reach["drain"]) - 0.1, base - 2.5 + BAR / 2 - 0.1,
                               max(x, reach["drain"]) + 0.1, base - 2.5 + BAR / 2 + 0.1)
                else:
                    canvas.via1(x, base - 2.5 + BAR / 2)
                block.bars.setdefault(net, []).append((x, base - 2.5))
            else:
                metal1(canvas, x - 0.08, base + PIN_Y - 0.145, x + 0.08, base + GAP)
                canvas.via1(x, base + PIN_Y)
                block.bus_pins.append((net, at(x), base + PIN_Y))

        # Gates
        net = column.gate.get("N", column.gate.get("P"))
        if net == "CLK":
            y = column.pads["P"]
            canvas.via1(column.gate_x, y)
            block.down.append(Terminal("CLK", at(column.gate_x), y, METAL2))
        else:
            # The latch gates take the pads either side of their buses, so both stubs are equally long
            if column is columns[0]:
                key = "P" if not right else "N"
            else:
                key = min(column.pads, key=lambda k: abs(column.pads[k] - (base + BUS[net])))
            y = column.pads[key]
            canvas.via1(column.gate_x, y)
            block.bus_pins.append((net, at(column.gate_x), y))
        block.active += [d for d in column.devices]

    # Bottom and top bars
    for (net, upper), xs in block.tops.items():
        metal1(canvas, min(xs) - 0.08, upper, max(xs) + 0.08, upper + BAR)
    block.tops = {}
    for net, ends in block.bars.items():
        xs = [x for x, _ in ends]
        y = ends[0][1]
        low, high = min(xs) - 0.08, max(xs) + 0.08
        if net in ("drainp", "drainn"):
            low = min(low, reach["drain"] - 0.2)
            canvas.via1(reach["drain"], y + BAR / 2)
            block.down.append(Terminal(net, at(reach["drain"]), y + BAR / 2, METAL2))
        if net == "clear":
            middle = snap((low + high) / 2)
            canvas.via1(middle, y + BAR / 2)
            block.bus_pins.append((net, at(middle), y + BAR / 2))
        metal1(canvas, low, y, high, y + BAR)
    block.bars = {}

    # Rails
    metal1(canvas, reach["tie"] - 0.2, base + VSS_RAIL, -LATCH_GATE + 0.3, base + VSS_RAIL + BAR)
    canvas.via1(reach["tie"], base + VSS_RAIL + BAR / 2)
    block.down.append(Terminal("VSS", at(reach["tie"]), base + VSS_RAIL + BAR / 2, METAL2))
    tap_x = snap(outer - COLUMN_GAP - 1.62)
    metal1(canvas, tap_x, base + VDD_RAIL, 0.0, base + VDD_RAIL + 0.4)

    # Ties at the outer end
    tap = draw_tap(canvas, "ptap1", "VSS", tap_x + 0.31, base + VSS_RAIL - 0.4)
    well = draw_tap(canvas, "ntap1", "VDD", tap_x, base + VDD_RAIL - 0.55)
    for item in (tap, well):
        canvas.square(METAL2, item.terminals[0].x, item.terminals[0].y, 0.4)
    canvas.mirrored = False
    return at(outer), tap, well


def stub(canvas, x, y0, y1):
    """A Metal2 stub, lengthened to the Metal2 area rule (M2.d) when short."""
    low, high = min(y0, y1), max(y0, y1)
    short = max(0.0, 0.75 - (high - low + 0.29)) / 2
    canvas.vertical(METAL2, x, low - short, high + short)


def block_pins(devices, reach, base):
    block = Block()
    canvas = Canvas("scratch")
    for right in (False, True):
        draw_block_half(canvas, devices, base, right, block, reach)
    return block


def main():
    subcircuits = read_subcircuits([os.path.join(ROOT, "cells/comparator.spice")])
    ports = subcircuits["comparator"]["ports"]
    devices = {d["name"]: d for d in subcircuits["comparator"]["devices"]}
    wanted = {entry.split("/")[0] for _, names in ROWS for entry in names}
    wanted |= {name for entry in COLUMNS for name in (entry[0], entry[2]) if name}
    wanted |= {RIGHT_DEVICES[name] for name in set(wanted) if name in RIGHT_DEVICES}
    missing = sorted(set(devices) - wanted)
    if missing:
        raise LayoutError("devices with no place in the floor plan: %s" % " ".join(missing))

    # INPUT ROW
    canvas = Canvas("comparator")
    kind, names = ROWS[0]
    placed = draw_row(canvas, devices, kind, names, 0.0)
    terminals = [t for item in placed for t in item.terminals]
    drains = [t.x for t in terminals if t.net == "drainp" and t.x < 0]
    ties = [t.x for t in terminals if t.net == "VSS" and t.layer == METAL2]
    reach = {"drain": max(drains), "tie": min(ties)}

    # CHANNEL
    sides = row_sides(devices, kind, names)
    levels, twisted = channel_levels(sides, RAIL[kind])
    sketch = block_pins(devices, reach, 100.0)
    planned = terminals + sketch.down
    spans = [track_spans(level, planned, twisted) for level in levels]
    heights = pack(levels, spans, twisted)
    top = max(item.box.top for item in placed)
    channel = top + ROW_GAP + CHANNEL_MARGIN
    tracks = {}
    for (left, right), height in zip(levels, heights):
        tracks[(left, "L")] = tracks[(right, "R")] = level_y(channel, height)
    base = snap(level_y(channel, max(heights)) + CHANNEL_MARGIN + ROW_GAP - VSS_RAIL + 0.45)

    # LATCH AND OUTPUT BLOCK
    block = Block()
    outer = []
    for right in (False, True):
        outer.append(draw_block_half(canvas, devices, base, right, block, reach))
    canvas.box(NWELL, outer[0][0] - COLUMN_GAP - 1.62, base + GAP - 0.31,
               outer[1][0] + COLUMN_GAP + 1.62, base + VDD_RAIL + 1.07)

    # WIRING
    # The input row sends its terminals up on Metal2 to Metal3 tracks above it, and the
    # block sends its own down to the same tracks. A twisted pair crosses on the axis: the
    # first net climbs on Metal4 there and its mirror image passes under it on Metal2
    # between -TWIST_PASS and TWIST_PASS.
    labelled = {}
    wired = terminals + block.down
    for (left, right), level_spans in zip(levels, spans):
        for net, side, xs, low, high in level_spans:
            track_y = tracks[(net, side)]
            canvas.box(METAL3, low - 0.145, track_y - WIRE / 2, high + 0.145, track_y + WIRE / 2)
            labelled.setdefault(net, (low, track_y))
        if len(level_spans) == 2 and level_spans[1][3] - level_spans[0][4] < TRACK_GAP:
            raise LayoutError("%s and %s meet on their shared track" % (left, right))
    for first, second in twisted:
        low_y, high_y = tracks[(first, "L")], tracks[(second, "L")]
        canvas.vertical(METAL4, 0.0, low_y, high_y)
        canvas.via3(0.0, low_y)
        canvas.via3(0.0, high_y)
        canvas.via2(-TWIST_PASS, high_y)
        canvas.vertical(METAL2, -TWIST_PASS, low_y, high_y)
        canvas.box(METAL2, -TWIST_PASS, low_y - WIRE / 2, TWIST_PASS + 0.145, low_y + WIRE / 2)
        canvas.via2(TWIST_PASS, low_y)
    for terminal in wired:
        track_y = tracks[(terminal.net, "L" if terminal.x < 0 else "R")]
        canvas.vertical(METAL2, terminal.x, terminal.y, track_y)
        canvas.via2(terminal.x, track_y)

    # Buses of the block
    for net, offset in BUS.items():
        pins = [(x, y) for name, x, y in block.bus_pins if name == net]
        if not pins:
            raise LayoutError("bus %s has no pins" % net)
        bus_y = base + offset
        xs = [x for x, _ in pins]
        canvas.box(METAL3, min(xs) - 0.145, bus_y - WIRE / 2, max(xs) + 0.145, bus_y + WIRE / 2)
        for x, y in pins:
            stub(canvas, x, y, bus_y)
            canvas.via2(x, bus_y)
        labelled[net] = (min(xs), bus_y)

    # VDD reaches Metal3 at the outer end of the rail
    vdd_x, vdd_y = outer[0][0] - 0.3, base + VDD_RAIL + 0.2
    canvas.via1(vdd_x, vdd_y)
    stub(canvas, vdd_x, vdd_y, vdd_y)
    canvas.via2(vdd_x, vdd_y)
    canvas.box(METAL3, vdd_x - 0.145, vdd_y - WIRE / 2, vdd_x + 0.645, vdd_y + WIRE / 2)
    labelled["VDD"] = (vdd_x, vdd_y)

    # LABELS
    for net in ports:
        if net not in labelled:
            raise LayoutError("port %s has no wire" % net)
        canvas.text(METAL3_TEXT, net, *labelled[net])

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    print("wrote %s, %d devices" % (OUTPUT, len(devices)))


main()

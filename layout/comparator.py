import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from drawing import (METAL2, METAL3, METAL3_TEXT, METAL4, NWELL, ROOT, WIRE, Canvas,  # noqa: E402
                     LayoutError, draw_mos, draw_tap, read_subcircuits, reflect, snap)

OUTPUT = os.path.join(ROOT, "build/gds/comparator.gds")

# FLOOR PLAN RULES IN UM
DEVICE_GAP = 0.5
AXIS_GAP = 1.7              # room for the axis tie, and drops clear of the twists
ROW_GAP = 0.15
CHANNEL_MARGIN = 0.1
TRACK_PITCH = 1.0
RAIL_PITCH = 0.6            # the rail moves with no signal, so it stands closer
SPINE_START = 1.2
SPINE_STEP = 1.2
TWIST_PASS = 0.8
TRACK_GAP = 0.5             # track ends on one height, Metal3 spacing included

# FLOOR PLAN
# Rows from the bottom, split by "|" about the mirror axis and read left to right. Every
# device on the right is the mirror image of the one at the same distance on the left,
# with the nets of each pair exchanged. The four input devices are halved and placed
# so that the two drains see one centroid: XINP and XREFN stand at the first and fourth
# place from the outer end on the left and at the second and third on the right. The
# latch pairs are interdigitated. The cancel devices are the size of a halved input
# device and stand beyond the input devices. "DUMMY:NAME" is a copy of NAME with every
# terminal on the row's rail.
ROWS = [
    ("nmos", ["DUMMY:XCANCELREFN", "XCANCELREFN", "XCANCELINP", "XINP/2", "XINN/2", "XREFP/2",
              "XREFN/2", "XTAIL/2", "|", "XTAIL/2", "XREFP/2", "XREFN/2", "XINP/2", "XINN/2",
              "XCANCELINN", "XCANCELREFP", "DUMMY:XCANCELREFP"]),
    ("nmos", ["DUMMY:XCLEARP2", "XCLEARP2", "XCLEARP1", "XSTACKQ2", "XSTACKQ1", "DUMMY:XLATNN/2",
              "XLATNN/2", "XLATNP/2", "|", "XLATNN/2", "XLATNP/2", "DUMMY:XLATNP/2", "XSTACKQB1",
              "XSTACKQB2", "XCLEARN1", "XCLEARN2", "DUMMY:XCLEARN2"]),
    ("pmos", ["DUMMY:XREADYP2", "XREADYP2", "XREADYP1", "XBALANCEQ", "XHOLDQ", "XSETQ", "XRSTDP",
              "XRSTOP", "DUMMY:XLATPN/2", "XLATPN/2", "XLATPP/2", "|", "XLATPN/2", "XLATPP/2",
              "DUMMY:XLATPP/2", "XRSTON", "XRSTDN", "XSETQB", "XHOLDQB", "XBALANCEQB", "XREADYN1",
              "XREADYN2", "DUMMY:XREADYN2"]),
]
RAIL = {"nmos": "VSS", "pmos": "VDD"}
TIE = {"nmos": "ptap1", "pmos": "ntap1"}

# NET CLASSES
# The first of each pair keeps its spine on the left
MIRRORED_NETS = [("outp", "outn"), ("drainp", "drainn"), ("Q", "QB"), ("INP", "INN"),
                 ("REFP", "REFN"), ("stackq", "stackqb"), ("readyp", "readyn")]
MIRROR = dict(MIRRORED_NETS + [(n, p) for p, n in MIRRORED_NETS])
LEFT = {p for p, _ in MIRRORED_NETS}
# RDY moves only after the decision, so it needs no mirror image, and its spine stands on
# the left alone, above the clear devices
ONE_SIDED = {"RDY"}
# Tracks above the rail, from the devices up. The drops of a device's drain, gate and
# source run side by side up to their tracks, so the latch, set-reset and drain nodes
# take the nearest tracks, where their drops are shortest.
TRACK_ORDER = ["outp", "Q", "drainp", "RDY", "tail", "stackq", "readyp", "clear", "INP", "REFP",
               "CLK"]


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


def spine_positions(spine_nets):
    """Spines stand in slots either side of the axis, which is kept for the twists. The
    first of a pair takes the left slot and its mirror image the right one, and a net
    that is its own mirror image takes both, unless it is one-sided."""
    slots = {}
    pairs = sorted(net for net in spine_nets if net in LEFT)
    own = sorted(net for net in spine_nets if mirror(net) == net)
    for index, net in enumerate(pairs + own):
        x = snap(SPINE_START + index * SPINE_STEP)
        if net in LEFT:
            slots[net], slots[mirror(net)] = [-x], [x]
        elif net in ONE_SIDED:
            slots[net] = [-x]
        else:
            slots[net] = [-x, x]
    unplaced = set(spine_nets) - set(slots)
    if unplaced:
        raise LayoutError("no spine slot for %s" % " ".join(sorted(unplaced)))
    return slots


def track_spans(level, terminals, spines, twisted):
    """The nets of one level with the ends of their tracks, from their terminals, their
    spines and, for a twisted pair, the crossing on the axis."""
    climbing = {first for first, _ in twisted}
    passing = {second for _, second in twisted}
    left, right = level
    spans = []
    for net, side in ((left, "L"), (right, "R")):
        if spans and left == right:
            break
        own = left == right
        xs = [t.x for t in terminals if t.net == net and (own or (t.x < 0) == (side == "L"))]
        if xs or net in climbing or net in passing:
            xs += [x for x in spines.get(net, []) if own or (x < 0) == (side == "L")]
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


def main():
    subcircuits = read_subcircuits([os.path.join(ROOT, "cells/comparator.spice")])
    ports = subcircuits["comparator"]["ports"]
    devices = {d["name"]: d for d in subcircuits["comparator"]["devices"]}
    wanted = {entry.split("/")[0] for _, names in ROWS for entry in names}
    missing = sorted(set(devices) - wanted)
    if missing:
        raise LayoutError("devices with no place in the floor plan: %s" % " ".join(missing))

    sides_of = [row_sides(devices, kind, names) for kind, names in ROWS]
    rows_of = {}
    for index, sides in enumerate(sides_of):
        for net in sides:
            rows_of.setdefault(net, []).append(index)
    spines = spine_positions([net for net, rows in rows_of.items() if len(rows) > 1])
    plans = [channel_levels(sides, RAIL[kind]) for sides, (kind, _) in zip(sides_of, ROWS)]

    # ROWS AND TRACKS
    canvas = Canvas("comparator")
    y = 0.0
    channels = []
    for (kind, names), (levels, twisted) in zip(ROWS, plans):
        placed = draw_row(canvas, devices, kind, names, y)
        top = max(item.box.top for item in placed)
        base = top + ROW_GAP + CHANNEL_MARGIN
        terminals = [t for item in placed for t in item.terminals]
        spans = [track_spans(level, terminals, spines, twisted) for level in levels]
        heights = pack(levels, spans, twisted)
        tracks = {}
        for (left, right), height in zip(levels, heights):
            tracks[(left, "L")] = tracks[(right, "R")] = level_y(base, height)
        channels.append((terminals, tracks, levels, twisted, spans))
        y = snap(level_y(base, max(heights)) + CHANNEL_MARGIN + ROW_GAP)

    # WIRING
    # Each row sends its terminals up on Metal2 to Metal3 tracks above it. Spines on Metal4
    # join the channels of a net. A twisted pair crosses on the axis: the first net climbs
    # on Metal4 there and its mirror image passes under it on Metal2 between -TWIST_PASS and
    # TWIST_PASS.
    labelled = {}
    spine_ys = {}
    for index, (terminals, tracks, levels, twisted, spans) in enumerate(channels):
        for (left, right), level_spans in zip(levels, spans):
            for net, side, xs, low, high in level_spans:
                track_y = tracks[(net, side)]
                for x in spines.get(net, []):
                    if x in xs:
                        spine_ys.setdefault(x, []).append(track_y)
                        canvas.via3(x, track_y)
                canvas.box(METAL3, low - 0.145, track_y - WIRE / 2, high + 0.145, track_y + WIRE / 2)
                labelled.setdefault(net, (low, track_y))
            if len(level_spans) == 2 and level_spans[1][3] - level_spans[0][4] < TRACK_GAP:
                raise LayoutError("channel %d: %s and %s meet on their shared track" % (index, left, right))

        for first, second in twisted:
            low_y, high_y = tracks[(first, "L")], tracks[(second, "L")]
            canvas.vertical(METAL4, 0.0, low_y, high_y)
            canvas.via3(0.0, low_y)
            canvas.via3(0.0, high_y)
            canvas.via2(-TWIST_PASS, high_y)
            canvas.vertical(METAL2, -TWIST_PASS, low_y, high_y)
            canvas.box(METAL2, -TWIST_PASS, low_y - WIRE / 2, TWIST_PASS + 0.145, low_y + WIRE / 2)
            canvas.via2(TWIST_PASS, low_y)

        for terminal in terminals:
            track_y = tracks[(terminal.net, "L" if terminal.x < 0 else "R")]
            canvas.vertical(METAL2, terminal.x, terminal.y, track_y)
            canvas.via2(terminal.x, track_y)

    for net, xs in spines.items():
        for x in xs:
            if len(spine_ys.get(x, [])) < 2:
                raise LayoutError("the spine of %s at %g um meets fewer than two of its tracks" % (net, x))
            canvas.vertical(METAL4, x, min(spine_ys[x]), max(spine_ys[x]))

    # LABELS
    for net in ports:
        if net not in labelled:
            raise LayoutError("port %s has no wire" % net)
        canvas.text(METAL3_TEXT, net, *labelled[net])

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    print("wrote %s, %d devices" % (OUTPUT, len(devices)))


main()

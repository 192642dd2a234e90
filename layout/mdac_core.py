import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from drawing import (METAL1, METAL2, METAL3, METAL3_TEXT, METAL4, METAL5, NWELL, ROOT,  # noqa: E402
                     VIA, VIA4, WIRE, Canvas, LayoutError, climb_terminals, draw_capacitor, draw_inverter,
                     draw_mos, draw_resistor, draw_tap, flatten, microns, read_subcircuits, reflect, snap)

OUTPUT = os.path.join(ROOT, "build/gds/mdac_core.gds")

# FLOOR PLAN RULES IN UM
TRACK_PITCH = 1.0
SPINE_STEP = 0.6            # Metal4 and Metal5 spines alternate
DEVICE_GAP = 1.0
TAP_SPACING = 18.0          # latch-up asks for a tie within 20 um
ROW_GAP = 0.4
TRACK_CLEARANCE = 0.8       # between two tracks on one level
BAND_GAP = 1.5
RAIL_GAP = 0.4              # supply rail centre from the back of its row
CHANNEL_MARGIN = 0.4
TWIST_CLIMB = 0.0           # the axis, kept free of spines
TWIST_PASS = 1.2
AXIS_GAP = 2.2              # keeps drops clear of the twists



# FLOOR PLAN
# Rows from the bottom, in facing pairs. A row that faces up sends its terminals into a
# channel of tracks above it, and the row above, drawn upside down, sends its own down
# into the same channel. Each row is split by "|" about the mirror axis, where the
# spines run. The right half of a row is read from its outer end and drawn as the mirror
# image of the left, so every pair of devices sits mirrored. Bias devices, which have no
# partner, come last, or stand opposite each other with a gap after the narrower one.
# "NAME/k" draws one k-th of a device. Devices between "+" and "|" sit in the corridor
# next to the axis. A switch between a pair of nets is split there, its right half with
# source and drain exchanged, so that the two nets cross over in a short run. The
# first-stage clear and reset switches are equal in size, so each takes one side whole,
# which halves the drops of D1P and D1N that run side by side. The input pair is drawn
# ABBA on each side, which keeps one centroid and mirrors XP onto XN. The top-plate
# switches sit beside the capacitors, so that the summing nodes keep to the channel of
# the input pair, away from OUTP. The bleed XMBL sits next to the sense resistors to
# keep its gate node CMG short. Resistors lie along their rows.
ROWS = [
    # input pair, capacitors and top-plate switches
    ("pmos", "up", ["XM1P/4", "XM1N/4", "XM1N/4", "XM1P/4",
                    "|", "XM1N/4", "XM1P/4", "XM1P/4", "XM1N/4"]),
    ("nmos", "down", ["DUMMY:XC1P", "XC1P", "XC2P", "XTPP",
                      "|", "XTPN", "XC2N", "XC1N", "DUMMY:XC1N"]),
    # network switches
    ("nmos", "up", ["XIN1P", "XIN2P", "XRNP", "XFNP", "+", "XON/2", "XZN/2",
                    "|", "XZN/2", "XON/2", "+", "XFNN", "XRNN", "XIN2N", "XIN1N"]),
    ("pmos", "down", ["XIP1P", "XIP2P", "XRPP", "XFPP", "XOP/2", "XZP/2",
                      "|", "XZP/2", "XOP/2", "XFPN", "XRPN", "XIP2N", "XIP1N"]),
    # common-mode feedback
    ("nmos", "up", ["XSCPN", "XSAPN", "XSMPN", "XSBPN", "XROPN",
                    "|", "XIR", "XRCN", "XRONN", "XSBNN", "XSMNN", "XSANN", "XSCNN"]),
    ("pmos", "down", ["XCRP", "XCMP", "XSAPP", "XSMPP", "XSBPP", "XSCPP", "XROPP",
                      "|", "XRCP", "XRONP", "XSCNP", "XSBNP", "XSMNP", "XSANP", "XCMN",
                      "XCRN"]),
    # loads and second stage
    ("pmos", "up", ["XMPP", "XMQP", "XM3P", "+", "XCLP",
                    "|", "XRDP", "+", "XM3N", "XMQN", "XMPN"]),
    ("pmos", "down", ["XMB", "XMBN", "XMBC",
                      "|", "XMT", "XMQD", "XMPD"]),
    # sinks and cascodes
    ("nmos", "up", ["XMSP/2", "XMCP", "XM2P", "+", "XCLN",
                    "|", "XRDN", "+", "XM2N", "XMCN", "XMSN/2"]),
    ("nmos", "down", ["XMSP/2", "XMND", "XMNL",
                      "|", "XMNP", "XMCD", "XMSN/2"]),
    # sense and zero resistors, Miller capacitors
    ("res", "up", ["XRZP", "XRSP", "XMBL",
                   "|", "XRSN", "XRZN"]),
    ("cap", "down", ["XCCP", "XRCD", "XCSP",
                     "|", "XCSN", "XRQD", "XCCN"]),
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
PAIR_SPINES = ["OUTP", "XOTA.RTP", "XOTA.RBP", "XOTA.ZP", "XOTA.D1P", "VIP", "XOTA.FP",
               "XNET.B1P", "XP", "XNET.B2P"]
SENSITIVE = {"XP", "XN", "VIP", "VIN", "XNET.B1P", "XNET.B1N", "XNET.B2P", "XNET.B2N",
             "XOTA.D1P", "XOTA.D1N", "XOTA.FP", "XOTA.FN", "XOTA.ZP", "XOTA.ZN"}


def mirror(net):
    return MIRROR.get(net, net)


def rank(net):
    """Clocks first, then quiet nets, other signals, sensitive nets and the first-stage
    outputs. The middle spines are placed in this order from the axis out, and tracks
    that a channel uses equally often are packed in it."""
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


def turn(item, axis):
    box = item.box
    item.box = pya.DBox(box.left, 2 * axis - box.top, box.right, 2 * axis - box.bottom)
    for terminal in item.terminals:
        terminal.y = snap(2 * axis - terminal.y)
    if item.active:
        item.active = [pya.DBox(b.left, 2 * axis - b.top, b.right, 2 * axis - b.bottom)
                       for b in item.active]
    return item


SCRATCH = []


def scratch():
    if not SCRATCH:
        SCRATCH.append(Canvas("scratch"))
    return SCRATCH[0]


def drawn(canvas, down, draw, *args):
    """Draws one device, or in a row that faces down the same device turned over about
    its own middle, so that its terminals face the channel below."""
    if not down:
        return draw(canvas, *args)
    trial = draw(scratch(), *args)
    box = (trial[0] if isinstance(trial, tuple) else trial).box
    axis = snap(box.bottom + box.top) / 2
    canvas.flip_y = axis
    result = draw(canvas, *args)
    canvas.flip_y = None
    turn(result[0] if isinstance(result, tuple) else result, axis)
    return result


def draw_group(canvas, devices, kind, names, x, y, right=False, ties=True, down=False, end=None,
               at=None):
    """Draws one half of a row from its outer end x towards the axis, with ties, unless
    ties is False, at each end and at least every TAP_SPACING. The last tie reaches end,
    where given, so that the shorter half of a row keeps a tie next to the corridor, and
    entry i starts no nearer the outer end than at[i] from x, where given. The
    right half is drawn as the left and reflected. Each item lists in back the terminals
    on the tie net that can leave away from the channel: ties, and the sources of
    transistors."""
    placed = []
    tap_kind = {"nmos": "ptap1", "res": "ptap1", "pmos": "ntap1"}.get(kind) if ties else None
    wells = [well_of(device) for device in (device_of(devices, entry) for entry in names)
             if device["model"].startswith("sg13_")]
    tap_net = "VSS" if kind != "pmos" else wells[0]
    canvas.mirrored = right

    def tie(x):
        item = drawn(canvas, down, draw_tap, tap_kind, tap_net, x, y)
        item.back = list(item.terminals)
        return item

    origin = last_tap = x
    if tap_kind:
        placed.append(tie(x))
        x = placed[-1].box.right + DEVICE_GAP
    for index, entry in enumerate(names):
        name, _, parts = entry.partition("/")
        device = device_of(devices, entry)
        if name in BIAS_ROOM:
            x += 2.0
        if tap_kind and x - last_tap > TAP_SPACING:
            placed.append(tie(x))
            last_tap = x
            x = placed[-1].box.right + DEVICE_GAP
        if at:
            x = max(x, origin + at[index])
        item_start = x - origin
        if device["model"].startswith("sg13_"):
            drain, source = device["nets"][0], device["nets"][2]
            swap = right and drain != source and mirror(drain) == source
            item, bulk = drawn(canvas, down, draw_mos, name, device, x, y, int(parts or 1), swap)
            if kind == "pmos" and bulk != tap_net:
                raise LayoutError("%s: a PMOS row holds one well, on %s" % (name, tap_net))

            # The gate leaves first. A strapped device then has its source exit beside the
            # fingers and its drain on the strap across them, which only the source clears.
            fingers = max(int(device["params"].get("ng", "1")) // int(parts or 1), 1)
            finger = microns(device["params"]["w"]) / int(parts or 1) / fingers
            strapped = fingers >= 2 and finger >= 1.0
            leaving = item.terminals[1:2] if strapped else item.terminals[1:]
            item.back = [terminal for terminal in leaving if terminal.net == tap_net]
        elif device["model"] == "sg13g2_inv_1":
            x += 1.0
            item = drawn(canvas, down, draw_inverter, device, x, y)
            item.back = [terminal for terminal in item.terminals[:1] if terminal.net == tap_net]
        elif device["model"].startswith("cap_"):
            item = draw_capacitor(canvas, name, device, x, y)
        else:
            item = drawn(canvas, down, draw_resistor, name, device, x, y, True, True)
        item.start = item_start
        placed.append(item)
        x = item.box.right + DEVICE_GAP
        if name in BIAS_ROOM:
            x += 2.0
    if tap_kind:
        if end is not None:
            x = max(x, end - draw_tap(scratch(), tap_kind, tap_net, 0.0, 0.0).box.width())
        placed.append(tie(x))
    canvas.mirrored = False
    return [reflect(item) for item in placed] if right else placed


def draw_rail(canvas, items, down):
    """Joins the ties and sources of one half row on a VSS rail of Metal1 along its back,
    and keeps only the tie next to the axis in the channel. A rail over the substrate
    costs VSS nothing, but it would add more to VDD than the drops it saves, so PMOS rows
    keep their drops, and so do rows of capacitors, whose backs are far from the ties."""
    back = [terminal for item in items for terminal in getattr(item, "back", [])]
    if not back or back[0].net != "VSS" or any(item.kind == "cmim" for item in items):
        return
    if down:
        rail_y = snap(max(item.box.top for item in items) + RAIL_GAP)
    else:
        rail_y = snap(min(item.box.bottom for item in items) - RAIL_GAP)
    ties = [item for item in items if item.kind in ("ptap1", "ntap1")]
    kept = min(ties, key=lambda item: abs(item.box.center().x)).terminals[0]
    for terminal in back:
        canvas.vertical(METAL2, terminal.x, terminal.y, rail_y)
        canvas.via1(terminal.x, rail_y)
    xs = [terminal.x for terminal in back]
    canvas.box(METAL1, min(xs) - 0.15, rail_y - 0.15, max(xs) + 0.15, rail_y + 0.15)
    for item in items:
        leaving = getattr(item, "back", [])
        item.terminals = [t for t in item.terminals if t is kept or t not in leaving]


def corridor_span(devices, kind, names):
    """How far the corridor switches of a row reach from the axis, AXIS_GAP included."""
    inner = groups(names)[0][1]
    if not inner:
        return 0.0
    trial = draw_group(scratch(), devices, kind, inner, 0.0, 0.0, ties=False)
    return AXIS_GAP + max(item.box.right for item in trial)


def draw_row(canvas, devices, kind, face, names, y, corridor, beside=0.0):
    """Draws a row. In a row that faces down, the corridor switches sit further out than
    the ones below, which reach beside from the axis, so that the drops of the two rows
    never meet."""
    (left, left_inner), (right, right_inner) = groups(names)
    down = face == "down"

    # Both halves start at the same distance from the axis. Where the two halves hold
    # devices of different widths at one place, the narrower is followed by a gap, so
    # that the pairs after it stay mirrored.
    at = None
    for _ in range(len(left) + 1):
        trials = [draw_group(scratch(), devices, kind, half, 0.0, 0.0, at=at)
                  for half in (left, right)]
        starts = [[item.start for item in trial if hasattr(item, "start")] for trial in trials]
        aligned = [max(half[index] for half in starts if index < len(half))
                   for index in range(max(len(half) for half in starts))]
        if at == aligned:
            break
        at = aligned
    width = max(item.box.right for trial in trials for item in trial)
    start = snap(-corridor / 2 - width)
    end = -corridor / 2
    placed = []
    for half, side in ((left, False), (right, True)):
        items = draw_group(canvas, devices, kind, half, start, y, right=side, down=down, end=end,
                           at=at)
        draw_rail(canvas, items, down)
        placed += items
    if down:
        climb_terminals(canvas, placed)

    # The switches in the corridor have no ties of their own
    inner_items = []
    if left_inner:
        span = corridor_span(devices, kind, names)
        if down and beside:
            span += beside + DEVICE_GAP - AXIS_GAP
        inner = snap(-span)
        if inner < -corridor / 2 + DEVICE_GAP:
            raise LayoutError("the switches next to the axis do not fit in the corridor")
        inner_items += draw_group(canvas, devices, kind, left_inner, inner, y, ties=False,
                                  down=down)
        inner_items += draw_group(canvas, devices, kind, right_inner, inner, y, right=True,
                                  ties=False, down=down)
    placed += inner_items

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
    """The nets on the channel above a row, each with the halves it is reached from, and
    the rows that reach it: the row's own terminals and those of the row above, if that
    faces down."""
    kind, _, names = plan[index]
    served = [("up", kind, names)]
    if index + 1 < len(plan) and plan[index + 1][1] == "down":
        served.append(("down", plan[index + 1][0], plan[index + 1][2]))
    sides, rows_of, uses = {}, {}, {}
    for face, row_kind, row_names in served:
        for side, half in zip("LR", halves(row_names)):
            nets = {net for entry in half for net in entry_nets(devices, row_kind, entry)}
            if row_kind in ("nmos", "res"):
                nets.add("VSS")
            for net in nets:
                sides.setdefault(net, set()).add(side)
                rows_of.setdefault(net, set()).add(face)
            for entry in half:
                for net in entry_nets(devices, row_kind, entry):
                    uses[net] = uses.get(net, 0) + 1
    return sides, rows_of, uses


def channel_groups(sides, rows_of, uses, left_of, slots):
    """The groups of tracks of a channel in the order in which they are packed, each a
    list of levels given as the nets they carry on the left and on the right half. A net
    reached from one half only shares its track with its mirror image on the other. A
    pair reached from both halves takes two levels and changes places at the axis, so
    that each net sees what its mirror image sees. The summing nodes come last, between
    shields."""
    groups = []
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
            groups.append(group)

    # A left and a right net with no mirror image share a track where their spines keep
    # them apart
    def order(net):
        return rank(net), net

    lefts = sorted((net for net in alone["L"] if all(slot < 0 for slot in slots.get(net, []))),
                   key=order)
    rights = sorted((net for net in alone["R"] if all(slot > 0 for slot in slots.get(net, []))),
                    key=order)
    shared = list(zip(lefts, rights))
    paired = {net for level in shared for net in level}
    groups += [[level] for level in shared]
    groups += [[(net, net)] for net in sorted(set(alone["L"] + alone["R"]) - paired, key=order)]

    # Nets of the lower row are packed from the bottom, nets of both rows next and nets of
    # the upper row from the top, so that drops stay short, each with its clocks first
    def zone(group):
        faces = set().union(*(rows_of[net] for level in group for net in level))
        return 1 if len(faces) > 1 else (0 if faces == {"up"} else 2)

    def key(group):
        used = sum(uses.get(net, 0) for level in group for net in level)
        return zone(group), -used, rank(group[0][0]), group[0][0]

    summing = [group for group in groups if ("XP", "XN") in group]
    shield = [group for group in groups if group == [(SHIELD, SHIELD)]]
    rest = sorted((group for group in groups if group not in summing + shield), key=key)
    lower = [(group, False) for group in rest if zone(group) < 2]
    upper = [(group, False) for group in rest if zone(group) == 2]

    # The summing nodes run between shields, not beside a plate of C2, which would add to
    # C2 alone and lower the stage gain
    if summing:
        lower += [(level, True) for level in ([[(SHIELD, SHIELD)]] if shield else [])
                  + summing + ([[(SHIELD, SHIELD)]] if shield else [])]
    elif shield:
        lower.append((shield[0], False))
    return lower, upper


def pack(lower, upper, extent):
    """Levels of a channel from the bottom, each a list of the nets on it. Groups take the
    first levels from their end of the channel where their extents clear the groups
    already there. Exclusive groups take levels of their own."""
    def fill(groups):
        levels = []
        for group, exclusive in groups:
            spans = [extent(level, len(group) == 2) for level in group]
            start = len(levels)
            if not exclusive:
                for first in range(len(levels) - len(group) + 1):
                    free = [levels[first + k] for k in range(len(group))]
                    if all(not level["alone"] and clear(level["spans"], spans[k])
                           for k, level in enumerate(free)):
                        start = first
                        break
            while len(levels) < start + len(group):
                levels.append({"nets": [], "spans": [], "alone": False})
            for k, level in enumerate(group):
                levels[start + k]["nets"].append(level)
                levels[start + k]["spans"] += spans[k]
                levels[start + k]["alone"] |= exclusive
        return levels

    def clear(taken, spans):
        return all(b_high + TRACK_CLEARANCE <= a_low or a_high + TRACK_CLEARANCE <= b_low
                   for a_low, a_high in spans for b_low, b_high in taken)

    return [level["nets"] for level in fill(lower) + fill(upper)[::-1]]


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
    if not lefts <= set(PAIR_SPINES):
        raise LayoutError("PAIR_SPINES lists %s, but the spines of pairs are %s"
                          % (" ".join(sorted(PAIR_SPINES)), " ".join(sorted(lefts))))
    for left in [net for net in PAIR_SPINES if net in lefts]:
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


def track_spans(level, terminals, spines, climbing=(), passing=(), cover=()):
    """Where the tracks of one level run: the net of each half from its terminals to its
    spines and to the twist at the axis, at least 1 um long. cover adds places that a
    shield must reach."""
    left, right = level
    spans = []
    for net, side in ((left, "L"), (right, "R")):
        if spans and left == right:
            break
        both = left == right
        xs = [t.x for t in terminals if t.net == net and (both or (t.x < 0) == (side == "L"))]
        xs += [x for x in spines.get(net, []) if both or (x < 0) == (side == "L")]
        xs += [x for x in cover if both or (x < 0) == (side == "L")]
        if net in climbing:
            xs.append(TWIST_CLIMB)
        if net in passing:
            xs.append(TWIST_PASS if side == "R" else -TWIST_PASS)
        low, high = min(xs), max(xs)
        if high - low < 1.0:
            if high > 0:
                low = high - 1.0
            else:
                high = low + 1.0
        spans.append((net, side, low, high))
    return spans


def channel_terminals(rows, plan, index):
    terminals = [t for item in rows[index] for t in item.terminals]
    if index + 1 < len(plan) and plan[index + 1][1] == "down":
        terminals += [t for item in rows[index + 1] for t in item.terminals]
    return terminals


def main():
    cells = os.path.join(ROOT, "cells")
    subcircuits = read_subcircuits([os.path.join(cells, f) for f in
                                    ("mdac_core.spice", "ota.spice", "mdac_network.spice")])
    ports = subcircuits["mdac_core"]["ports"]
    devices = flatten(subcircuits, "mdac_core")
    wanted = {entry.split("/")[0] for _, _, names in ROWS for entry in names}
    missing = sorted(set(devices) - wanted - {n for n in devices if devices[n]["model"] == "cparasitic"})
    if missing:
        raise LayoutError("devices with no place in the floor plan: %s" % " ".join(missing))

    plan = ROWS
    reach_of = {index: channel_sides(devices, plan, index)
                for index, (_, face, _) in enumerate(plan) if face == "up"}
    sides_of = {index: sides for index, (sides, _, _) in reach_of.items()}
    left_of = sides_of_pairs(sides_of.values())
    channels_of = {}
    for index, sides in sides_of.items():
        for net in sides:
            channels_of.setdefault(net, set()).add(index)
    spine_nets = {net: rows_in for net, rows_in in channels_of.items() if len(rows_in) > 1}
    slots, reach = spine_slots(spine_nets, left_of)
    spans = [corridor_span(devices, kind, names) for kind, _, names in plan]
    beside = [spans[index - 1] if face == "down" else 0.0
              for index, (_, face, _) in enumerate(plan)]
    needed = max(span + (extra + DEVICE_GAP - AXIS_GAP if span and extra else 0.0)
                 for span, extra in zip(spans, beside))
    corridor = snap(max((2 * reach + 2) * SPINE_STEP + 4.0, 2 * (needed + DEVICE_GAP)))
    spines = {net: [snap(slot * SPINE_STEP) for slot in net_slots] for net, net_slots in slots.items()}

    # Tracks share a level where they clear each other, so the terminals are first placed
    # on a scratch canvas, which gives the same x as the real rows
    trial = [draw_row(scratch(), devices, kind, face, names, 0.0, corridor, beside[index])
             for index, (kind, face, names) in enumerate(plan)]
    levels_of = {}
    for index, (sides, rows_of, uses) in reach_of.items():
        terminals = channel_terminals(trial, plan, index)
        cover = [t.x for t in terminals if t.net in ("XP", "XN")]
        cover += [x for net in ("XP", "XN") for x in spines.get(net, [])]
        cover += [-TWIST_PASS, TWIST_PASS]

        def extent(level, twisted, terminals=terminals, cover=cover):
            ends = set(level) if twisted else set()
            spans = track_spans(level, terminals, spines, climbing=ends, passing=ends,
                                cover=cover if level == (SHIELD, SHIELD) else ())
            return [(low, high) for _, _, low, high in spans]

        lower, upper = channel_groups(sides, rows_of, uses, left_of, slots)
        levels_of[index] = pack(lower, upper, extent)

    canvas = Canvas("mdac_core")
    rows = []
    y = 0.0
    for index, (kind, face, names) in enumerate(plan):
        if face == "down" and (index == 0 or plan[index - 1][1] != "up"):
            raise LayoutError("row %d faces down with no channel below it" % index)
        placed = draw_row(canvas, devices, kind, face, names, y, corridor, beside[index])
        rows.append(placed)
        top = max(item.box.top for item in placed)
        if face == "down":
            y = top + BAND_GAP
            continue
        y = top + ROW_GAP + (len(levels_of[index]) - 1) * TRACK_PITCH + 2 * CHANNEL_MARGIN + ROW_GAP

    # CHANNELS
    # A row that faces up sends its terminals up on Metal2 to the Metal3 tracks above it,
    # and the row above sends its own down, on Metal4 outside the corridor.
    channels = []
    bottom_of = {}
    for index in sorted(levels_of):
        terminals = channel_terminals(rows, plan, index)
        bottom_of[index] = max(item.box.top for item in rows[index]) + ROW_GAP + CHANNEL_MARGIN
        tracks = {}
        for level, pairs in enumerate(levels_of[index]):
            for left, right in pairs:
                tracks[(left, "L")] = tracks[(right, "R")] = bottom_of[index] + TRACK_PITCH * level
        unplanned = {t.net for t in terminals} - {net for net, _ in tracks}
        if unplanned:
            raise LayoutError("channel %d has no track for %s" % (index, " ".join(sorted(unplanned))))
        channels.append((index, terminals, tracks, levels_of[index]))

    # SPINES
    # Spines alternate between Metal4 and Metal5, so that each layer keeps twice the step,
    # and a mirrored pair is on one layer
    spine_layer = {snap(slot * SPINE_STEP): METAL4 if slot % 2 == 0 else METAL5
                   for net_slots in slots.values() for slot in net_slots}

    # TRACKS
    # A twisted pair crosses at the axis: the net that starts low on the left climbs on
    # Metal4 at TWIST_CLIMB, and its mirror image passes under it on Metal2 between
    # -TWIST_PASS and TWIST_PASS. A shield reaches as far as the summing nodes.
    labelled = {}
    spine_ys = {}
    for index, terminals, tracks, levels in channels:
        twists = [(left, right) for level, pairs in enumerate(levels[:-1]) for left, right in pairs
                  if left != right and (right, left) in levels[level + 1]]
        climbing = {left for left, _ in twists}
        passing = {right for _, right in twists}
        cover = [t.x for t in terminals if t.net in ("XP", "XN")]
        cover += [x for net in ("XP", "XN") for x in spines.get(net, [])]
        for level, pairs in enumerate(levels):
            for pair in pairs:
                shielding = pair == (SHIELD, SHIELD) and len(pairs) == 1 and cover
                spans = track_spans(pair, terminals, spines, climbing, passing,
                                    cover if shielding else ())
                track_y = bottom_of[index] + TRACK_PITCH * level
                for net, side, low, high in spans:
                    for x in spines.get(net, []):
                        if low <= x <= high:
                            spine_ys.setdefault(x, []).append(track_y)
                            canvas.via3(x, track_y)
                            if spine_layer[x] == METAL5:
                                canvas.square(METAL4, x, track_y, 0.39)
                                canvas.square(VIA4, x, track_y, VIA)
                    canvas.box(METAL3, low - 0.145, track_y - WIRE / 2, high + 0.145, track_y + WIRE / 2)
                    labelled.setdefault(net, (low, track_y))
            ends = sorted((low, high) for pair in pairs for _, _, low, high
                          in track_spans(pair, terminals, spines, climbing, passing))
            for (_, high), (low, _) in zip(ends, ends[1:]):
                if high + 0.145 + 0.21 > low - 0.145:
                    raise LayoutError("channel %d: two tracks meet on level %d" % (index, level))

        for left, right in twists:
            low_y, high_y = tracks[(left, "L")], tracks[(right, "L")]
            canvas.vertical(METAL4, TWIST_CLIMB, low_y, high_y)
            canvas.via3(TWIST_CLIMB, low_y)
            canvas.via3(TWIST_CLIMB, high_y)
            canvas.via2(-TWIST_PASS, high_y)
            canvas.vertical(METAL2, -TWIST_PASS, low_y, high_y)
            canvas.box(METAL2, -TWIST_PASS, low_y - WIRE / 2, TWIST_PASS + 0.145, low_y + WIRE / 2)
            canvas.via2(TWIST_PASS, low_y)

        drops = []
        for terminal in terminals:
            track_y = tracks[(terminal.net, "L" if terminal.x < 0 else "R")]
            drops.append((terminal.layer, terminal.x, min(terminal.y, track_y),
                          max(terminal.y, track_y), terminal.net))
            if terminal.layer == METAL2:
                canvas.vertical(METAL2, terminal.x, terminal.y, track_y)
                canvas.via2(terminal.x, track_y)
            else:
                canvas.vertical(METAL4, terminal.x, terminal.y, track_y)
                canvas.via3(terminal.x, track_y)

        # Drops of the two rows on one layer must keep their spacing
        drops.sort(key=lambda drop: drop[1])
        for number, (layer, x, low, high, net) in enumerate(drops):
            for other_layer, other_x, other_low, other_high, other in drops[number + 1:]:
                if other_x - x >= WIRE + 0.21:
                    break
                if (other_layer == layer and other != net and low < other_high + 0.5
                        and other_low < high + 0.5):
                    raise LayoutError("channel %d: the drops of %s and %s meet at %g um"
                                      % (index, net, other, x))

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

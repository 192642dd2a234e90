import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from drawing import (METAL2, METAL3, METAL3_TEXT, METAL4, METAL5, NWELL, ROOT,  # noqa: E402
                     VIA, VIA4, WIRE, Canvas, LayoutError, draw_capacitor, draw_inverter, draw_mos,
                     draw_resistor, draw_tap, flatten, read_subcircuits, resistor_cell, snap)

OUTPUT = os.path.join(ROOT, "build/gds/mdac_core.gds")

# FLOOR PLAN RULES IN UM
TRACK_PITCH = 1.0
SPINE_STEP = 0.6            # Metal4 and Metal5 spines alternate
DEVICE_GAP = 1.2
TAP_SPACING = 10.0          # latch-up asks for a tie within 20 um
ROW_GAP = 1.5
CHANNEL_MARGIN = 1.2
TWIST_CLIMB = 0.0           # the axis, kept free of spines
TWIST_PASS = 1.2
AXIS_GAP = 2.2              # keeps drops clear of the twists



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
    scratch = Canvas("scratch")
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

    canvas = Canvas("mdac_core")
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

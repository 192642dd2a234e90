import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from drawing import (METAL3, METAL3_TEXT, METAL4, METAL4_TEXT, ROOT, WIRE, Block, Canvas,  # noqa: E402
                     LayoutError, read_block, read_subcircuits, snap)

OUTPUT = os.path.join(ROOT, "build/gds/mdac_stage.gds")

# FLOOR PLAN RULES IN UM
TRACK_PITCH = 1.0
TRACK_CLEARANCE = 0.8       # between two tracks on one level
COLUMN_PITCH = 0.5          # Metal4 columns of two nets
GAP_PITCH = 0.8             # columns that pass the row between the comparators and the logic
STRAP = 2.0                 # supply straps and their columns
BAND_MARGIN = 1.0
ROW_GAP = 1.0               # comparator to logic, beside the passing columns
OUTER_MARGIN = 1.0
SHORTEST_TRACK = 0.8        # Metal3 area

# NETS
# Core ports that come from the stage's bottom edge pass the row in the gap on their side
# of the logic, and the quiet ones keep the stage input apart from the stage output.
PASSING = {"left": ["VIP", "VCMI", "VREFP", "IB", "OUTP"],
           "right": ["VIN", "VCMO", "VREFN", "RSTA", "OUTN"]}
DRIVES = ["SE", "S", "S_B", "A", "A_B", "SP", "SP_B", "SN", "SN_B", "SZ", "SZ_B"]
PAIRS = [("VIP", "VIN"), ("OUTP", "OUTN"), ("SP", "SN"), ("SP_B", "SN_B")]
SUPPLIES = ["VDD", "VSS"]
STUBS = {"SP", "SN", "SP_B", "SN_B"}  # core tracks too short to take a column, lengthened on their own height

# Comparator ports and the stage nets on them: the high comparator stands on the left and
# the low one, its mirror image, on the right, with the thresholds exchanged
COMPARATORS = [("XCH", -1), ("XCL", 1)]
COMPARATOR_UP = ["INP", "INN", "CLK", "VDD"]
COMPARATOR_DOWN = ["REFP", "REFN", "Q", "QB", "RDY", "VSS"]


def stage_nets():
    subcircuits = read_subcircuits([os.path.join(ROOT, "cells/mdac_stage.spice")])
    stage = subcircuits["mdac_stage"]
    nets = {}
    for instance in stage["devices"]:
        nets[instance["name"]] = dict(zip(
            PORTS[instance["model"]], instance["nets"]))
    return stage["ports"], nets


PORTS = {
    "comparator": ["INP", "INN", "REFP", "REFN", "CLK", "Q", "QB", "RDY", "VDD", "VSS"],
    "stage_logic": ["H", "HB", "L", "LB", "RDYH", "RDYL", "SEI", "SI", "SI_B", "AI", "AI_B", "SE",
                    "CK", "S", "S_B", "A", "A_B", "SP", "SP_B", "SN", "SN_B", "SZ", "SZ_B", "VDD",
                    "VSS"],
    "mdac_core": ["VIP", "VIN", "OUTP", "OUTN", "VREFP", "VREFN", "VCMI", "VCMO", "IB", "SE", "S",
                  "S_B", "A", "A_B", "SP", "SP_B", "SN", "SN_B", "SZ", "SZ_B", "RSTA", "VDD", "VSS"],
}


class Wiring:
    """Straight Metal4 columns and Metal3 tracks of the stage, checked for spacing as they are added."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.columns = []       # (net, x, low, high, width)
        self.tracks = []        # (net, y, low, high, width)

    def column(self, net, x, y0, y1, width=WIRE):
        low, high = sorted((snap(y0), snap(y1)))
        for other, ox, olow, ohigh, owidth in self.columns:
            if other != net and abs(ox - x) < (width + owidth) / 2 + 0.3 and low < ohigh + 0.5 and olow < high + 0.5:
                raise LayoutError("the columns of %s and %s meet at x = %g" % (net, other, x))
        self.columns.append((net, x, low, high, width))
        self.canvas.box(METAL4, x - width / 2, low - 0.145, x + width / 2, high + 0.145)

    def track(self, net, y, x0, x1, width=WIRE):
        low, high = sorted((snap(x0), snap(x1)))
        if high - low < SHORTEST_TRACK:
            low, high = snap((low + high - SHORTEST_TRACK) / 2), snap((low + high + SHORTEST_TRACK) / 2)
        for other, oy, olow, ohigh, owidth in self.tracks:
            if other != net and abs(oy - y) < (width + owidth) / 2 + 0.25 and low < ohigh + 0.6 and olow < high + 0.6:
                raise LayoutError("the tracks of %s and %s meet at y = %g" % (net, other, y))
        self.tracks.append((net, y, low, high, width))
        self.canvas.box(METAL3, low - 0.145, y - width / 2, high + 0.145, y + width / 2)

    def via(self, x, y, width=WIRE):
        """Via3 cuts between a column and a track, as many as the narrower one holds."""
        count = max(1, int((width - 0.19) / 0.41) + 1)
        for index in range(count):
            offset = (index - (count - 1) / 2) * 0.41
            self.canvas.square((49, 0), x + offset, y, 0.19)

    def pin(self, net, x, y):
        self.canvas.text(METAL4_TEXT, net, x, y + 0.1)


def pack(spans):
    """Levels from the bottom, each a list of (net, low, high) that clear each other."""
    levels = []
    for net, low, high in spans:
        if high - low < SHORTEST_TRACK:
            low, high = (low + high - SHORTEST_TRACK) / 2, (low + high + SHORTEST_TRACK) / 2
        for level in levels:
            if all(high + TRACK_CLEARANCE < other_low or other_high + TRACK_CLEARANCE < low
                   for _, other_low, other_high in level):
                level.append((net, low, high))
                break
        else:
            levels.append([(net, low, high)])
    return levels


def choose(candidates, taken, prefer):
    """The candidate nearest prefer that keeps COLUMN_PITCH from every x taken."""
    ranked = sorted(candidates, key=lambda spot: abs(spot[0] - prefer))
    for spot in ranked:
        if all(abs(spot[0] - other) >= COLUMN_PITCH for other in taken):
            return spot
    raise LayoutError("no free column near %g" % prefer)


def main():
    ports, nets = stage_nets()
    canvas = Canvas("mdac_stage")
    core_cell = read_block(canvas, "mdac_core")
    comparator_cell = read_block(canvas, "comparator")
    logic_cell = read_block(canvas, "stage_logic")
    core = Block(canvas.layout, core_cell)
    comparator = Block(canvas.layout, comparator_cell)
    logic = Block(canvas.layout, logic_cell)
    wiring = Wiring(canvas)

    # LOGIC PINS
    # Each leaves the logic's top or bottom edge on a Metal4 stub
    pins = {}
    for net, shapes in logic.nets.items():
        for piece in shapes[METAL4].each():
            box = piece.bbox()
            if abs(box.top / 1000 - logic.box.top) < 0.01:
                pins.setdefault(net, []).append((box.center().x / 1000, "top", box.width() / 1000))
            elif abs(box.bottom / 1000 - logic.box.bottom) < 0.01:
                pins.setdefault(net, []).append((box.center().x / 1000, "bottom", box.width() / 1000))
    for net in PORTS["stage_logic"]:
        if net not in pins:
            raise LayoutError("the stage logic has no pin stub for %s" % net)

    # ROW
    gap = 2 * ROW_GAP + (len(PASSING["left"]) - 1) * GAP_PITCH
    logic_half = max(-logic.box.left, logic.box.right)
    comparator_x = snap(logic_half + gap + comparator.box.right)
    gap_x = {side: [snap(sign * (logic_half + ROW_GAP + index * GAP_PITCH))
                    for index in range(len(PASSING[side]))][::-1]
             for side, sign in (("left", -1), ("right", 1))}
    through = {net: x for side in PASSING for net, x in zip(PASSING[side], gap_x[side])}
    outer = {"VSS": snap(comparator_x + comparator.box.right + OUTER_MARGIN + STRAP / 2)}
    outer["VDD"] = snap(outer["VSS"] + STRAP + 1.0)
    half_width = max(core.box.right, outer["VDD"] + STRAP / 2 + OUTER_MARGIN)

    # COMPARATOR TAPS
    # Columns are picked on the left comparator and mirrored onto the right one
    local_taken = []
    taps = {}
    for port in COMPARATOR_UP + COMPARATOR_DOWN:
        edge = "up" if port in COMPARATOR_UP else "down"
        spot = choose(comparator.columns(port, edge), local_taken, 0.0)[:2]
        local_taken.append(spot[0])
        taps[port] = (edge, spot)

    def comparator_taps(row_y):
        found = []
        for name, side in COMPARATORS:
            for port, (edge, (x, y)) in taps.items():
                stage_x = side * comparator_x + (x if side < 0 else -x)
                found.append((nets[name][port], port, edge, snap(stage_x), snap(row_y + y)))
        return found

    # BAND B: SUPPLY STRAPS, THRESHOLDS, DECISIONS
    comparator_down = [tap for tap in comparator_taps(0.0) if tap[2] == "down"]
    spans_b = {}
    for net, _, _, x, _ in comparator_down:
        spans_b.setdefault(net, []).append(x)
    for net, found in pins.items():
        for x, edge, _ in found:
            if edge == "bottom" and net in spans_b:
                spans_b[net].append(x)
    order_b = ["VSS", "VDD"] + [net for net in spans_b if net not in SUPPLIES]
    strap_b = {net: (-outer[net], outer[net]) for net in SUPPLIES}
    levels_b = pack([(net, *strap_b[net]) if net in SUPPLIES else (net, min(spans_b[net]), max(spans_b[net]))
                     for net in order_b])
    level_y_b = {}
    y = BAND_MARGIN + STRAP / 2
    for level in levels_b:
        wide = any(net in SUPPLIES for net, _, _ in level)
        if wide and level_y_b:
            y += STRAP / 2
        for net, _, _ in level:
            level_y_b[net] = snap(y)
        y += (STRAP / 2 + 1.0) if wide else TRACK_PITCH
    row_y = snap(y + BAND_MARGIN)

    # ROW PLACEMENT
    canvas.place(logic_cell, 0.0, row_y - logic.box.bottom)
    canvas.place(comparator_cell, -comparator_x, row_y - comparator.box.bottom)
    canvas.place(comparator_cell, comparator_x, row_y - comparator.box.bottom, rotation=pya.DTrans.M90)
    row_top = row_y + max(comparator.box.height(), logic.box.height())

    # BAND B WIRES
    for net in SUPPLIES:
        wiring.track(net, level_y_b[net], -outer[net] - STRAP / 2, outer[net] + STRAP / 2, STRAP)
    for net, xs in spans_b.items():
        if net not in SUPPLIES:
            wiring.track(net, level_y_b[net], min(xs), max(xs))
    for net, port, edge, x, y in comparator_taps(row_y - comparator.box.bottom):
        if edge != "down":
            continue
        wiring.column(net, x, y, level_y_b[net])
        wiring.via(x, y)
        wiring.via(x, level_y_b[net])
        if port in ("REFP", "Q"):
            wiring.column(net, x, level_y_b[net], 0.0)
            wiring.pin(net, x, 0.0)
    logic_bottom = row_y
    for net, found in pins.items():
        for x, edge, width in found:
            stage_x = x
            if edge != "bottom":
                continue
            if net in spans_b or net in SUPPLIES:
                wiring.column(net, stage_x, logic_bottom, level_y_b[net], width)
                wiring.via(stage_x, level_y_b[net], width)
            if net in ports and net not in SUPPLIES and net not in spans_b:
                wiring.column(net, stage_x, logic_bottom, 0.0, width)
                wiring.pin(net, stage_x, 0.0)

    # BAND A: CORE COLUMNS, INPUTS, CLOCK, DRIVES
    comparator_up = [tap for tap in comparator_taps(row_y - comparator.box.bottom) if tap[2] == "up"]
    spans_a = {}
    taken = []
    for net, _, _, x, _ in comparator_up:
        spans_a.setdefault(net, []).append(x)
        taken.append((net, x, WIRE))
    for net, found in pins.items():
        for x, edge, width in found:
            if edge == "top":
                spans_a.setdefault(net, []).append(x)
                taken.append((net, x, width))
    for net, x in through.items():
        spans_a.setdefault(net, []).append(x)
        taken.append((net, x, WIRE))
    for net in SUPPLIES:
        taken += [(net, -outer[net], STRAP), (net, outer[net], STRAP)]

    def clear(net, x, width):
        return all(other == net or abs(x - ox) >= (width + owidth) / 2 + 0.3 for other, ox, owidth in taken)

    def pick(net, prefer, width=WIRE, mirror=None):
        clearance = width / 2 + (0.25 if width > WIRE else 0.21)
        reach = 4.0 if net in STUBS else 0.0
        spots = sorted(core.columns(net, "down", clearance, reach=reach), key=lambda spot: abs(spot[0] - prefer))
        images = {round(spot[0], 2): spot for spot in core.columns(mirror, "down", clearance, reach=reach)} if mirror else {}
        for spot in spots:
            x = spot[0]
            if clear(net, x, width) and (mirror is None or round(-x, 2) in images and clear(mirror, -x, width)
                                         and abs(x) > width):
                return spot, (images[round(-x, 2)] if mirror else None)
        raise LayoutError("no core column for %s" % net)

    core_columns = []
    for positive, negative in PAIRS:
        prefer = through.get(positive, spans_a.get(positive, [0.0])[0])
        for net, spot in zip((positive, negative), pick(positive, prefer, mirror=negative)):
            core_columns.append((net, spot, WIRE))
            taken.append((net, spot[0], WIRE))
    for net in SUPPLIES:
        for spot in pick(net, -comparator_x, STRAP, mirror=net):
            core_columns.append((net, spot, STRAP))
            taken.append((net, spot[0], STRAP))
    paired = {net for pair in PAIRS for net in pair}
    for net in PORTS["mdac_core"]:
        if net in paired or net in SUPPLIES:
            continue
        prefer = through.get(net, spans_a.get(net, [0.0])[0])
        spot, _ = pick(net, prefer)
        core_columns.append((net, spot, WIRE))
        taken.append((net, spot[0], WIRE))
    for net, spot, _ in core_columns:
        if net not in SUPPLIES:
            spans_a.setdefault(net, []).append(spot[0])

    order_a = ["VIP", "VIN", "VSS"] + sorted((net for net in spans_a if net not in ("VIP", "VIN", "VSS", "VDD")),
                                              key=lambda net: -(max(spans_a[net]) - min(spans_a[net]))) + ["VDD"]
    levels_a = pack([(net, -outer[net], outer[net]) if net in SUPPLIES else (net, min(spans_a[net]), max(spans_a[net]))
                     for net in order_a])
    level_y_a = {}
    y = row_top + BAND_MARGIN
    for level in levels_a:
        wide = any(net in SUPPLIES for net, _, _ in level)
        y += STRAP / 2 if wide else 0.0
        for net, _, _ in level:
            level_y_a[net] = snap(y)
        y += (STRAP / 2 + 1.0) if wide else TRACK_PITCH
    core_y = snap(y + BAND_MARGIN - core.box.bottom)
    canvas.place(core_cell, 0.0, core_y)

    # BAND A WIRES
    for net in SUPPLIES:
        wiring.track(net, level_y_a[net], -outer[net] - STRAP / 2, outer[net] + STRAP / 2, STRAP)
        for side in (-1, 1):
            wiring.column(net, side * outer[net], level_y_b[net], level_y_a[net], STRAP)
            wiring.via(side * outer[net], level_y_b[net], STRAP)
            wiring.via(side * outer[net], level_y_a[net], STRAP)
            wiring.column(net, side * outer[net], level_y_b[net], 0.0, STRAP)
            wiring.pin(net, side * outer[net], 0.0)
    for net, xs in spans_a.items():
        if net not in SUPPLIES:
            wiring.track(net, level_y_a[net], min(xs), max(xs))
    for net, port, edge, x, y in comparator_up:
        wiring.column(net, x, y, level_y_a[net])
        wiring.via(x, y)
        wiring.via(x, level_y_a[net])
    logic_top = row_y + logic.box.height()
    for net, found in pins.items():
        for x, edge, width in found:
            if edge == "top":
                wiring.column(net, x, logic_top, level_y_a[net], width)
                wiring.via(x, level_y_a[net])
    for net, x in through.items():
        wiring.column(net, x, level_y_a[net], 0.0)
        wiring.via(x, level_y_a[net])
        wiring.pin(net, x, 0.0)
    for net, (x, y, left, right), width in core_columns:
        if not left <= x <= right:
            canvas.box(METAL3, min(x, left) - 0.145, core_y + y - WIRE / 2, max(x, right) + 0.145, core_y + y + WIRE / 2)
        wiring.column(net, x, core_y + y, level_y_a[net], width)
        wiring.via(x, core_y + y, width)
        wiring.via(x, level_y_a[net], width)

    # OUTLINE AND PORTS
    for net in ports:
        if not any(column[0] == net and column[2] <= 0.0 for column in wiring.columns):
            raise LayoutError("the stage port %s reaches no pin" % net)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    box = canvas.top.dbbox()
    print("wrote %s, %.2f x %.2f um" % (OUTPUT, box.width(), box.height()))


main()

import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from drawing import (ROOT, TRACK_PITCH, Canvas, LayoutError, StandardRow, draw_net,  # noqa: E402
                     draw_power_stub, pack_tracks, read_subcircuits, snap, track_span)

OUTPUT = os.path.join(ROOT, "build/gds/stage_logic.gds")

# ROW, LEFT TO RIGHT
# The decoder stands in the middle, so that EN stays short, and the large buffers at
# the ends face the middle. The fill cells at the ends leave room for the power stubs;
# like every kit cell they tie the substrate and the well under their rails.
ROW = [("FILLL", "sg13g2_fill_2"), ("XBS", "sg13g2_buf_8"), ("XBA", "sg13g2_buf_4"),
       ("XSP", "sg13g2_inv_2"), ("XDP", "sg13g2_nand2_1"), ("XBSE", "sg13g2_buf_2"),
       ("XBCK", "sg13g2_inv_4"), ("XEN", "sg13g2_and3_1"), ("XDZ", "sg13g2_nand3_1"),
       ("XSZ", "sg13g2_inv_2"), ("XDN", "sg13g2_nand3_1"), ("XSN", "sg13g2_inv_2"),
       ("XBAB", "sg13g2_buf_4", "mirror"), ("XBSB", "sg13g2_buf_8", "mirror"),
       ("FILLR", "sg13g2_fill_2")]

# Via x on a pin, where the largest pin rectangle would put it in another pin's drop
SPOTS = {("sg13g2_nand3_1", "Y"): 0.92, ("sg13g2_and3_1", "A"): 0.6}

# PORT STUBS IN UM
TOP = {"SP": -9.6, "SP_B": -7.4, "S": -4.2, "A": -3.0, "SE": -1.8, "CK": -0.6,
       "SZ_B": 0.6, "SZ": 1.8, "A_B": 3.0, "S_B": 4.2, "SN_B": 7.4, "SN": 9.6}
BOTTOM = {"H": -6.0, "HB": -4.8, "RDYH": -3.6, "SI": -2.4, "AI": -1.2, "SEI": 0.0,
          "AI_B": 1.2, "SI_B": 2.4, "RDYL": 3.6, "LB": 4.8, "L": 6.0}
POWER = {"VDD": 0.48, "VSS": 3.46}      # in from each end of the row, clear of the buffer inputs

# CHANNELS
EDGE_MARGIN = 0.3           # outer track to the cell's edge
ROW_MARGIN = 0.6            # inner track to the rail's centre line
ROW_HEIGHT = 3.78


def main():
    subcircuit = read_subcircuits([os.path.join(ROOT, "cells/stage_logic.spice")])["stage_logic"]
    devices = {device["name"]: device for device in subcircuit["devices"]}
    canvas = Canvas("stage_logic")
    scratch = StandardRow(Canvas("scratch"), ROW, 0.0)
    drops = scratch.drops(devices, SPOTS)
    missing = set(subcircuit["ports"]) - set(TOP) - set(BOTTOM) - set(POWER)
    if missing:
        raise LayoutError("ports without a stub: %s" % " ".join(sorted(missing)))

    # Track levels, internal nets above the row
    sides = {net: ("bottom" if net in BOTTOM else "top") for net in drops}
    levels, counts = {}, {}
    for side, stubs in (("top", TOP), ("bottom", BOTTOM)):
        spans = {net: track_span([x for x, _ in drops[net]] + ([stubs[net]] if net in stubs else []))
                 for net in drops if sides[net] == side}
        levels[side], counts[side] = pack_tracks(spans)

    row_y = snap(EDGE_MARGIN + (counts["bottom"] - 1) * TRACK_PITCH + ROW_MARGIN)
    top_y = snap(row_y + ROW_HEIGHT + ROW_MARGIN + (counts["top"] - 1) * TRACK_PITCH + EDGE_MARGIN)
    row = StandardRow(canvas, ROW, row_y)
    drops = row.drops(devices, SPOTS)

    # Signal nets
    for net, points in drops.items():
        level = levels[sides[net]][net]
        if sides[net] == "top":
            track_y = row_y + ROW_HEIGHT + ROW_MARGIN + level * TRACK_PITCH
            draw_net(canvas, net, points, snap(track_y), TOP.get(net), top_y)
        else:
            track_y = row_y - ROW_MARGIN - level * TRACK_PITCH
            draw_net(canvas, net, points, snap(track_y), BOTTOM.get(net), 0.0)

    # Power stubs at both ends, joined by the rails
    for end in (row.left, row.right):
        inward = 1 if end < 0 else -1
        draw_power_stub(canvas, "VDD", end + inward * POWER["VDD"], row_y + ROW_HEIGHT, 0.0)
        draw_power_stub(canvas, "VSS", end + inward * POWER["VSS"], row_y, 0.0)

    box = canvas.top.dbbox()
    if abs(box.left + box.right) > 1e-3 or abs(box.bottom) > 1e-3 or abs(box.top - top_y) > 1e-3:
        raise LayoutError("bounding box %s is not centred on x = 0 between y = 0 and %g" % (box, top_y))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    print("wrote %s, %s, %.1f um2, tracks %d above and %d below"
          % (OUTPUT, box, box.width() * box.height(), counts["top"], counts["bottom"]))


main()

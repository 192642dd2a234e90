import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from drawing import ROOT, Canvas, LayoutError, draw_stack, read_subcircuits  # noqa: E402

OUTPUT = os.path.join(ROOT, "build/gds/bias.gds")


def centroid(devices, reference):
    """Halves of each device about the reference's two halves, ABC RR CBA, with a
    dummy and a tie at each end and a tie on the axis."""
    half = ["%s/2" % name for name in devices]
    return (["TIE", "DUMMY:%s" % half[0]] + half + ["%s/2" % reference, "TIE", "%s/2" % reference]
            + half[::-1] + ["DUMMY:%s" % half[0], "TIE"])


# FLOOR PLAN
# Rows from the bottom. The output mirrors take the bottom row, nearest their ports,
# and the fast-mode mirrors the row above. The capacitor and the start-up pull-up sit
# in a band above the rows, and the rppd resistors stand between dummies in a column
# at their right.
ROWS = [
    ("nmos", centroid(["XMO1", "XMO2", "XMO3", "XMO4", "XMNS"], "XMN1")),
    ("nmos", centroid(["XMF1", "XMF2", "XMF3", "XMF4"], "XMNB")),
    ("nmos", ["TIE", "XSF1", "XSF2", "XSF3", "XSF4", "XSR", "XSS", "XMD2", "XMD1", "TIE",
              "XMFO", "XMS1", "XMS3", "XMN2", "TIE"]),
    ("pmos", ["TIE", "XMPD", "XMPM", "TIE", "XMP3", "XMP1", "XMP2", "XMPS", "TIE"]),
]
TOP = ["XCC", "TIE:ntap1", "XMS2"]
SIDE = ["DUMMY:XRS", "XRS", "XRF", "XRC", "DUMMY:XRC"]


def main():
    subcircuits = read_subcircuits([os.path.join(ROOT, "cells/bias.spice")])
    ports = subcircuits["bias"]["ports"]
    devices = {d["name"]: d for d in subcircuits["bias"]["devices"]}

    # XMN2 is drawn as eight fingers of 2 um, the width of the halves of XMN1. With its
    # four fingers of 4 um the narrow-width shift between the two raised the extracted
    # bias current by 11 % at tt.
    xmn2 = devices["XMN2"]
    devices["XMN2"] = dict(xmn2, params=dict(xmn2["params"], ng="8"))

    wanted = {entry.split("/")[0] for _, entries in ROWS for entry in entries} | set(TOP) | set(SIDE)
    missing = sorted(set(devices) - wanted)
    if missing:
        raise LayoutError("devices with no place in the floor plan: %s" % " ".join(missing))

    canvas = Canvas("bias")
    stubs = draw_stack(canvas, devices, ROWS, TOP, SIDE, ports)
    box = canvas.top.dbbox()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    print("wrote %s, %d devices, %.2f x %.2f um" % (OUTPUT, len(devices), box.width(), box.height()))
    for port in ports:
        print("%s at x = %.3f um" % (port, stubs[port] - box.left))


main()

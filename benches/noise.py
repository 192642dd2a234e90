#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.noise import NoiseError, estimate  # noqa: E402


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print("noise: %s is not set" % missing, file=sys.stderr)
        return 1

    start = time.process_time()
    try:
        result = estimate(header, netlist, folder)
    except (NoiseError, OSError) as error:
        print("noise: %s" % error, file=sys.stderr)
        return 1
    children = os.times()

    print("* Estimate from .noise densities by the state-space method: ngspice has no periodic")
    print("* noise analysis, and its devices are silent in transient.")
    for name, value in sorted(result["contributions"].items()):
        print("* %-40s %8.1f uV rms (estimate)" % (name, value ** 0.5 * 1e6))
    print("* largest contribution (estimate): %s" % result["largest"])
    print("input_referred_uv = %.2f" % (result["input_referred_v"] * 1e6))
    print("sampling_uv = %.2f" % (result["sampling_v"] * 1e6))
    print("amplification_uv = %.2f" % (result["amplification_v"] * 1e6))
    print("stage2_uv = %.2f" % (result["stage2_v"] * 1e6))
    print("later_uv = %.2f" % (result["later_v"] * 1e6))
    print("ktc_uv = %.2f" % (result["ktc_v"] * 1e6))
    print("source_uv = %.2f" % (result["source_v"] * 1e6))
    print("c_sampling_ff = %.2f" % result["c_sampling_ff"])
    print("c_top_plate_ff = %.2f" % result["c_top_plate_ff"])
    print("stage_gain = %.4f" % result["stage_gain"])
    print("cpu_s = %.1f" % (time.process_time() - start + children.children_user + children.children_system))
    return 0


if __name__ == "__main__":
    sys.exit(main())

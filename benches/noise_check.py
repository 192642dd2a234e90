#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.noise import (BOLTZMANN, FREQUENCY, NoiseError, injection, measure, port_model,  # noqa: E402
                         source_density, temperature, variances)

CIRCUIT = """.include {header}

* SWITCHED RC
* The switch is sized like an input switch, and the cap is one C1.
VS src 0 0.6
RS src a 50
VG gsrc 0 {{vdd}}
RG gsrc g 50
XSW a g b 0 sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XC b 0 cap_cmim w=11.5u l=11.5u

* POLY RESISTOR
* Biased apart, with an ideal resistor as the thermal reference
VR rsrc 0 0.5
XR rsrc r 0 rppd w=1u l=20u
RREF r 0 1k
"""

PORTS = [("a", "a", None), ("b", "b", None), ("r", "r", None)]
CHECKS = """let c_cmim = @c.xc.c1[capacitance]
let r_rppd = (0.5 - v(r))/(v(r)/1000)
print c_cmim r_rppd
"""


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print("noise_check: %s is not set" % missing, file=sys.stderr)
        return 1

    try:
        folder.mkdir(parents=True, exist_ok=True)
        kelvin = temperature(header)
        impedance, densities, printed = measure(folder, "noise_check", CIRCUIT.format(header=header),
                                                PORTS, ["b", "r"], FREQUENCY, CHECKS)
        for name in ("c_cmim", "r_rppd"):
            if name not in printed or not math.isfinite(printed[name]) or printed[name] <= 0:
                raise NoiseError("%s was not printed" % name)

        # Every device of the RC is a thermal source seen at the sampling node
        rc = impedance[:2, :2]
        conductance, capacitance = port_model(rc, FREQUENCY)
        power = sum(value ** 2 for path, value in densities["b"].items() if path in ("rs", "xsw", "xc"))
        if power <= 0:
            raise NoiseError("the switched RC makes no noise at its sampling node")
        sources = {"rc": (injection(2, 1), source_density(math.sqrt(power), rc, 1))}
        output = np.array([0.0, 1.0])
        estimate = variances(conductance, capacitance, sources, output)["rc"]
        # The switch's overlap and junction add about a tenth to the cap, so kT/C takes the
        # whole capacitance of the sampling node from .ac, not the cap alone
        reference = BOLTZMANN * kelvin / capacitance[1, 1]

        # Poly resistor against the ideal one, both seen at the same node
        rppd = densities["r"].get("xr", 0.0)
        ideal = densities["r"].get("rref", 0.0)
        if ideal <= 0:
            raise NoiseError("the reference resistor makes no noise")
        ratio = (rppd / ideal) ** 2 * printed["r_rppd"] / 1000.0
    except (NoiseError, OSError) as error:
        print("noise_check: %s" % error, file=sys.stderr)
        return 1

    values = [estimate, reference, ratio]
    if not all(math.isfinite(value) for value in values):
        print("noise_check: a non-finite figure", file=sys.stderr)
        return 1
    print("* State-space estimate from .noise densities of a kit switch and cap_cmim against kT/C")
    print("estimate_uv = %.3f" % (math.sqrt(estimate) * 1e6))
    print("ktc_uv = %.3f" % (math.sqrt(reference) * 1e6))
    print("ktc_error_pct = %.3f" % (100 * abs(estimate / reference - 1)))
    print("c_cmim_ff = %.2f" % (printed["c_cmim"] * 1e15))
    print("c_node_ff = %.2f" % (capacitance[1, 1] * 1e15))
    print("rppd_noise_ratio = %.4f" % ratio)
    return 0


if __name__ == "__main__":
    sys.exit(main())

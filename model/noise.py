"""Input-referred noise of the converter, estimated by the state-space method from ngspice
.noise densities.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate: each phase of stage 1 is linearised at its operating point,
reduced onto a few differential ports (.ac), fed with the white noise densities that .noise
gives for each group of devices, and the variance held on the sampling capacitors is
solved from the Lyapunov equation. Later stages are taken as copies of stage 1.
"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model.netlist import logical_lines, subcircuit_names

BOLTZMANN = 1.380649e-23
STAGE_GAIN = 2.0
STAGES = 4
FREQUENCY = 10e6  # white region of every group, below the fold and cascode poles
LEAK_TIME = 1e-3  # time constant given to a top plate that has no DC path
ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOAD_CELLS = ["mdac_network", "comparator", "refladder", "bias"]
CORE_NETS = ["xp", "xn", "xnet_b1p", "xnet_b1n", "xnet_b2p", "xnet_b2n", "xota_d1p", "xota_d1n",
             "xota_zp", "xota_zn", "xota_vc"]
NEXT_NETS = ["B1P", "B1N", "B2P", "B2N"]


class NoiseError(Exception):
    pass


# STATE SPACE

def port_model(impedance, frequency):
    """Conductance and capacitance matrices of the ports from their impedance matrix at one
    frequency. Valid while every node left out of the ports is much faster than it."""
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.ndim != 2 or impedance.shape[0] != impedance.shape[1]:
        raise NoiseError("the impedance matrix is not square")
    if not np.all(np.isfinite(impedance)):
        raise NoiseError("the impedance matrix holds a non-finite entry")
    admittance = np.linalg.inv(impedance)
    return admittance.real.copy(), admittance.imag / (2 * math.pi * frequency)


def ground_floating(conductance, capacitance, frequency, leak_time=LEAK_TIME):
    """A port whose conductance is negligible next to its susceptance is a floating top
    plate. Its row is cleared and a slow leak added, so that the charge it holds, which no
    source reaches, decays instead of making the Lyapunov equation singular."""
    conductance = np.array(conductance, dtype=float)
    omega = 2 * math.pi * frequency
    floating = []
    for index in range(len(conductance)):
        if abs(conductance[index, index]) < 1e-3 * omega * capacitance[index, index]:
            conductance[index, :] = 0.0
            conductance[index, index] = capacitance[index, index] / leak_time
            floating.append(index)
    return conductance, floating


def lyapunov(a, q):
    """P with A P + P A' + Q = 0, by the Kronecker form (numpy only, a few states)."""
    size = a.shape[0]
    identity = np.eye(size)
    system = np.kron(identity, a) + np.kron(a, identity)
    solution = np.linalg.solve(system, -q.reshape(-1, order="F"))
    p = solution.reshape((size, size), order="F")
    return 0.5 * (p + p.T)


def variances(conductance, capacitance, sources, output):
    """Stationary variance of output . v for each source.

    C dv/dt + G v = b i, where i is white with the one-sided density psd (A^2/Hz). Its
    two-sided intensity is psd/2, which is where the factor of a half comes from."""
    conductance = np.asarray(conductance, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    output = np.asarray(output, dtype=float)
    if not (np.all(np.isfinite(conductance)) and np.all(np.isfinite(capacitance))):
        raise NoiseError("the state matrices hold a non-finite entry")
    inverse = np.linalg.inv(capacitance)
    a = -inverse @ conductance
    eigenvalues = np.linalg.eigvals(a)
    if np.any(eigenvalues.real >= 0):
        raise NoiseError("the state matrix is not stable (largest real part %.3g 1/s)"
                         % eigenvalues.real.max())
    result = {}
    for name, (vector, psd) in sources.items():
        if not (math.isfinite(psd) and psd >= 0):
            raise NoiseError("source %s has the density %r" % (name, psd))
        b = inverse @ np.asarray(vector, dtype=float)
        p = lyapunov(a, np.outer(b, b) * psd / 2)
        value = float(output @ p @ output)
        if not math.isfinite(value) or value < -1e-30:
            raise NoiseError("source %s gives the variance %r" % (name, value))
        result[name] = max(value, 0.0)
    return result


def injection(size, into, out_of=None):
    """Node vector of a current source from out_of (or ground) into into."""
    vector = np.zeros(size)
    vector[into] += 1.0
    if out_of is not None:
        vector[out_of] -= 1.0
    return vector


def source_density(output_density, impedance, into, out_of=None):
    """Current density of a source from the voltage density it makes at port into."""
    transfer = impedance[into, into] - (impedance[into, out_of] if out_of is not None else 0)
    if abs(transfer) == 0 or not math.isfinite(abs(transfer)):
        raise NoiseError("no transfer from a noise source to its own port")
    return output_density ** 2 / abs(transfer) ** 2


def largest(contributions):
    """Name of the largest contribution."""
    if not contributions:
        raise NoiseError("no contributions to rank")
    return max(contributions, key=lambda name: contributions[name])


def pipeline(sampling, amplification, next_sampling, gain=STAGE_GAIN, stages=STAGES):
    """Input-referred variances of the pipeline. Stage 1's amplification is already
    referred to its input. Stage 2 and later repeat stage 1, sampling from the OTA of the
    stage before, and are divided by the gain ahead of them."""
    figures = {"stage1_sampling": sampling, "stage1_amplification": amplification}
    later = 0.0
    for stage in range(2, stages + 1):
        share = (next_sampling + amplification) / gain ** (2 * (stage - 1))
        figures["stage%d" % stage] = share
        later += share
    figures["total"] = sampling + amplification + later
    return figures


# NGSPICE OUTPUT

def read_raw(path):
    """Vectors of an ASCII raw file, each as a list of floats."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NoiseError("cannot read %s: %s" % (path, error))
    if not re.search(r"^Plotname: Noise Spectral Density Curves", text, re.M):
        raise NoiseError("%s holds no noise spectral densities" % path)
    match = re.search(r"^No\. Variables:\s*(\d+)\s*$.*?^No\. Points:\s*(\d+)\s*$.*?^Variables:\s*$"
                      r"(.*?)^Values:\s*$(.*)", text, re.M | re.S)
    if not match:
        raise NoiseError("%s is not an ASCII raw file" % path)
    count, points = int(match.group(1)), int(match.group(2))
    names = []
    for line in match.group(3).splitlines():
        fields = line.strip("\n").split("\t")
        fields = [field for field in fields if field != ""]
        if fields:
            if len(fields) < 3:
                raise NoiseError("%s: unreadable variable line %r" % (path, line))
            names.append(fields[1])
    if len(names) != count:
        raise NoiseError("%s lists %d of %d variables" % (path, len(names), count))
    numbers = match.group(4).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError("%s holds %d numbers, not %d" % (path, len(numbers), points * (count + 1)))
    vectors = {name: [] for name in names}
    for point in range(points):
        row = numbers[point * (count + 1): (point + 1) * (count + 1)]
        for name, word in zip(names, row[1:]):
            try:
                value = float(word)
            except ValueError:
                raise NoiseError("%s: %r is not a number" % (path, word))
            if not math.isfinite(value):
                raise NoiseError("%s: %s is not finite" % (path, name))
            vectors[name].append(value)
    return vectors


def device_densities(vectors):
    """Output noise density of each device at the one frequency, keyed by its instance
    path (xcore.x30, xnext.xin1p, rcip), with a check that they add up to the total."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in vectors:
        raise NoiseError("the noise output has no onoise_spectrum")
    whole = set(names)
    devices = {}
    for name in names:
        # Each generator of a device repeats the device's name with a suffix
        if any(name.startswith(other + "_") or name.startswith(other + " ")
               for other in whole if other != name):
            continue
        words = name[len("onoise_"):].split(".")
        path = ".".join(words[1:-1]) if len(words) >= 3 else words[0]
        value = vectors[name][0]
        devices[path.lower()] = math.hypot(devices.get(path.lower(), 0.0), value)
    total = vectors["onoise_spectrum"][0]
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if total <= 0 or abs(summed / total - 1) > 0.01:
        raise NoiseError("device densities add up to %.4g V/rtHz, the total is %.4g" % (summed, total))
    return devices


def read_prints(text):
    """Values printed as name = number."""
    values = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return values


# DECKS

def characterisation(ports, outputs, frequency):
    """Control lines that measure the differential impedance matrix of the ports and write
    one .noise raw file for each output port. A port is (name, positive node, negative node
    or None)."""
    lines = []
    for name, positive, negative in ports:
        lines.append("alter i%sp acmag=1" % name)
        if negative:
            lines.append("alter i%sn acmag=1" % name)
        lines.append("ac lin 1 %g %g" % (frequency, frequency))
        for other, other_positive, other_negative in ports:
            probe = "v(%s)" % other_positive + (" - v(%s)" % other_negative if other_negative else "")
            lines.append("let zr_%s_%s = real(%s)" % (other, name, probe))
            lines.append("let zi_%s_%s = imag(%s)" % (other, name, probe))
            lines.append("print zr_%s_%s zi_%s_%s" % (other, name, other, name))
        lines.append("alter i%sp acmag=0" % name)
        if negative:
            lines.append("alter i%sn acmag=0" % name)
    for name in outputs:
        positive, negative = [(p, n) for port, p, n in ports if port == name][0]
        node = "v(%s,%s)" % (positive, negative) if negative else "v(%s)" % positive
        lines.append("noise %s vnoisein lin 1 %g %g 1" % (node, frequency, frequency))
        lines.append("write noise_%s.raw" % name)
    return "\n".join(lines)


def probes(ports):
    """Current sources of the impedance measurement, one pair a differential port."""
    lines = []
    for name, positive, negative in ports:
        lines.append("I%sP 0 %s dc 0 ac 0" % (name.upper(), positive))
        if negative:
            lines.append("I%sN 0 %s dc 0 ac 0 180" % (name.upper(), negative))
    return "\n".join(lines)


def run_deck(folder, name, deck):
    """Runs one deck. Any ngspice error or non-zero exit is fatal."""
    path = Path(folder) / (name + ".sp")
    path.write_text(deck)
    log = Path(folder) / (name + ".log")
    messages = Path(folder) / (name + ".err")
    # Its notes go to stderr, apart, because interleaved they can split a printed value
    with open(log, "w") as handle, open(messages, "w") as notes:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=notes)
    text = log.read_text(errors="replace")
    bad = re.search(r"^\s*(error|fatal)\b(?!\s*=).*|simulation\(s\) aborted|Timestep too small|"
                    r"interrupted due to error|no such command", text + messages.read_text(errors="replace"),
                    re.M | re.I)
    if result.returncode != 0 or bad:
        raise NoiseError("ngspice failed on %s (exit %d%s); see %s"
                         % (path.name, result.returncode, ", " + bad.group(0).strip() if bad else "", log))
    return text


def measure(folder, name, circuit, ports, outputs, frequency, checks=""):
    """Impedance matrix and per-device .noise densities of a linearised circuit."""
    deck = "\n".join([
        "%s, ports and .noise densities (estimate)" % name,
        circuit,
        "* IMPEDANCE PROBES",
        probes(ports),
        "* .NOISE INPUT",
        "* ngspice needs an input source with an AC value. This one drives nothing.",
        "VNOISEIN noisein 0 dc 0 ac 1",
        "RNOISEIN noisein 0 1k",
        "* Sparse, because KLU breaks .noise",
        ".options sparse",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        checks,
        characterisation(ports, outputs, frequency),
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    text = run_deck(folder, name, deck)
    printed = read_prints(text)
    size = len(ports)
    impedance = np.zeros((size, size), dtype=complex)
    for row, (other, _, _) in enumerate(ports):
        for column, (port, _, _) in enumerate(ports):
            keys = ("zr_%s_%s" % (other, port), "zi_%s_%s" % (other, port))
            if keys[0] not in printed or keys[1] not in printed:
                raise NoiseError("%s: impedance %s from %s was not printed" % (name, other, port))
            impedance[row, column] = complex(printed[keys[0]], printed[keys[1]])
    if not np.all(np.isfinite(impedance)):
        raise NoiseError("%s: non-finite impedance" % name)
    densities = {port: device_densities(read_raw(Path(folder) / ("noise_%s.raw" % port)))
                 for port in outputs}
    return impedance, densities, printed


def temperature(header):
    """Kelvin from the .temp line of the header."""
    match = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise NoiseError("the header has no .temp line")
    return float(match.group(1)) + 273.15


# NETLIST

def add_ports(text, cell, nets):
    """Brings inner nets of a subcircuit out as extra ports, in the given order."""
    output = []
    found = False
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            line = line + " " + " ".join(nets)
            found = True
        output.append(line)
    if not found:
        raise NoiseError("no subcircuit %s in the netlist" % cell)
    return "\n".join(output) + "\n"


def instance_nets(text, cell):
    """Nets of each instance in a subcircuit, keyed by the lowercase instance name."""
    nets = {}
    scope = None
    for line in logical_lines(text):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            scope = words[1]
        elif words[0] == ".ends":
            scope = None
        elif scope == cell and words[0][0] in "xrmc":
            nodes = [word for word in words[1:] if "=" not in word]
            nets[words[0]] = nodes[:-1] if words[0][0] == "x" else nodes[:2]
    return nets


def core_netlist(text):
    """The flat extracted core with its inner nets as ports."""
    nets = instance_nets(text, "mdac_core")
    if not nets:
        raise NoiseError("the netlist has no mdac_core")
    present = {net for nodes in nets.values() for net in nodes}
    missing = [net for net in CORE_NETS if net not in present]
    if missing or "xota" in nets or "xnet" in nets:
        raise NoiseError("the noise decks need the flat extracted core (missing nets: %s)"
                         % (" ".join(missing) or "none, but the core is hierarchical"))
    return add_ports(text, "mdac_core", CORE_NETS), nets


def next_stage_netlist():
    """The next stage's network with its bottom plates as ports."""
    path = ROOT / "cells" / "mdac_network.spice"
    text = path.read_text()
    renamed = re.sub(r"^(\.subckt\s+)mdac_network\b", r"\1mdac_network_ports", text, flags=re.M | re.I)
    renamed = re.sub(r"^(\.ends\s+)mdac_network\b", r"\1mdac_network_ports", renamed, flags=re.M | re.I)
    return add_ports(renamed, "mdac_network_ports", NEXT_NETS), instance_nets(text, "mdac_network")


def includes(text, folder, kit_root):
    defined = subcircuit_names(logical_lines(text))
    paths = [ROOT / "cells" / (name + ".spice") for name in LOAD_CELLS if name not in defined]
    if "sg13g2_inv_1" in text.lower() and "sg13g2_inv_1" not in defined:
        paths.append(Path(kit_root) / STDCELLS)
    return "\n".join(".include %s" % path for path in paths)


def channel(nodes):
    """Drain and source of a MOS instance, or the two ends of a resistor, as a set."""
    return {nodes[0], nodes[2]} if len(nodes) >= 4 else set(nodes[:2])


# PHASES

SUPPLIES = """* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VRP srcp 0 0.85
RRP srcp vrefp 50
VRN srcn 0 0.35
RRN srcn vrefn 50
XREF vrefp vrefn th1p th1n th2p th2n vcmo 0 refladder
XBIAS ib1 vdd vdd vdd vcmi MODE vdd 0 bias

* STATIC PHASE LEVELS
VHI hisrc 0 {vdd}
RHI hisrc hi 50
VLO losrc 0 0
RLO losrc lo 50
VCI cisrc 0 0.6
RCIP cisrc vinp 50
RCIN cisrc vinn 50
"""

SERVO_VC = """* CMFB NODE
* The switched-capacitor CMFB node has no DC path, so its DC state comes through an
* inductor that opens above a few hertz.
ECM vcset 0 vol='0.5*(v(outp) + v(outn)) - v(vcmo) + v(ib1)'
LCM vcset vc 1e9
"""

SAMPLING = """* STAGE 1 IN SAMPLING
XCORE vinp vinn outp outn vrefp vrefn vcmi vcmo ib1 hi hi lo lo hi lo hi lo hi lo hi lo vdd 0
+ xp xn b1p b1n b2p b2n d1p d1n zp zn vc mdac_core
XKH outp outn th1p th1n lo kh khb khr vdd 0 comparator
XKL outp outn th1n th1p lo kl klb klr vdd 0 comparator
"""

AMPLIFICATION = """* STAGE 1 IN AMPLIFICATION, K = 0
XCORE vinp vinn outp outn vrefp vrefn vcmi vcmo ib1 lo lo hi hi lo lo hi lo hi hi lo lo vdd 0
+ xp xn b1p b1n b2p b2n d1p d1n zp zn vc mdac_core

* TOP PLATES
* The top plates float, so their DC state comes through inductors, as in the loop bench
EXP xpset 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
EXN xnset 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
LXP xpset xp 1e9
LXN xnset xn 1e9

* NEXT STAGE IN SAMPLING
XNEXT outp outn nxp nxn nop non vrefp vrefn vcmi hi hi lo lo hi lo hi lo hi lo hi vdd 0
+ nb1p nb1n nb2p nb2n mdac_network_ports
RNOP nop vcmo 10k
RNON non vcmo 10k
XKH outp outn th1p th1n lo kh khb khr vdd 0 comparator
XKL outp outn th1n th1p lo kl klb klr vdd 0 comparator
"""

OPERATING_CHECK = """let servo = abs(v(vcset) - v(vc))
let out_cm = 0.5*(v(outp) + v(outn))
if servo > 1e-3
  echo "Error: CMFB servo not settled, $&servo V"
  quit 1
end
if abs(out_cm - v(vcmo)) > 0.1
  echo "Error: output common mode $&out_cm V is far from VCMO"
  quit 1
end
"""

TOP_PLATE_CHECK = """let servo = abs(v(xpset) - v(xp)) + abs(v(xnset) - v(xn))
if servo > 1e-3
  echo "Error: top-plate servo not settled, $&servo V"
  quit 1
end
"""

SAMPLING_PORTS = [("vi", "vinp", "vinn"), ("b1", "b1p", "b1n"), ("b2", "b2p", "b2n"), ("x", "xp", "xn")]
AMPLIFICATION_PORTS = [("x", "xp", "xn"), ("b1", "b1p", "b1n"), ("b2", "b2p", "b2n"),
                       ("d1", "d1p", "d1n"), ("z", "zp", "zn"), ("o", "outp", "outn"),
                       ("n1", "nb1p", "nb1n"), ("n2", "nb2p", "nb2n"), ("y", "nxp", "nxn")]


def sampling_group(path, core):
    """Source group of a device in the sampling phase, as (group, into, out of)."""
    if path in ("rcip", "rcin"):
        return ("source", "vi", None)
    if path.startswith("xcore."):
        nodes = core.get(path[len("xcore."):], [])
        ends = channel(nodes)
        if ends in ({"vip", "xnet_b1p"}, {"vin", "xnet_b1n"}):
            return ("input_switches_c1", "b1", "vi")
        if ends in ({"vip", "xnet_b2p"}, {"vin", "xnet_b2n"}):
            return ("input_switches_c2", "b2", "vi")
        if ends in ({"xp", "vcmi"}, {"xn", "vcmi"}):
            return ("top_plate_switch", "x", None)
    return ("other", "x", None)


FIRST_STAGE = {"xota_tail", "xota_fp", "xota_fn", "xota_d1p", "xota_d1n", "xota_qp", "xota_qn", "xota_cmg"}
CLOCKS = {"s", "s_b", "rsta", "xota_rsta_b", "a", "a_b", "se"}


def amplification_group(path, core, network):
    """Source group of a device in the amplification phase, as (group, into, out of)."""
    if path.startswith("xcore."):
        nodes = core.get(path[len("xcore."):], [])
        ends = channel(nodes)
        gate = nodes[1] if len(nodes) >= 4 else None
        if ends in ({"xota_d1p", "xota_zp"}, {"xota_d1n", "xota_zn"}):
            return ("miller_resistor", "z", "d1")
        if ends in ({"xnet_b2p", "outp"}, {"xnet_b2n", "outn"}):
            return ("flip_switch", "b2", "o")
        if ends == {"xnet_b1p", "xnet_b1n"}:
            return ("zero_switch", "b1", None)
        if ends & FIRST_STAGE and gate not in CLOCKS:
            return ("ota_first_stage", "d1", None)
        if ends & {"outp", "outn"} and gate in ("xota_d1p", "xota_d1n", "xota_vc"):
            return ("ota_second_stage", "o", None)
    if path.startswith("xnext."):
        ends = channel(network.get(path[len("xnext."):], []))
        if ends in ({"vip", "b1p"}, {"vin", "b1n"}):
            return ("next_switches_c1", "n1", "o")
        if ends in ({"vip", "b2p"}, {"vin", "b2n"}):
            return ("next_switches_c2", "n2", "o")
        if ends in ({"xp", "vcmi"}, {"xn", "vcmi"}):
            return ("next_top_plate", "y", None)
    return ("other", "o", None)


def group_sources(densities, impedance, ports, classify):
    """Current density and injection vector of each group, from its devices' .noise
    densities at the group's own port. Groups that share a port are summed."""
    index = {name: position for position, (name, _, _) in enumerate(ports)}
    members = {}
    for output, devices in densities.items():
        for path, density in devices.items():
            group, into, out_of = classify(path)
            if into != output:
                continue
            entry = members.setdefault(group, [into, out_of, 0.0])
            entry[2] += density ** 2
    sources = {}
    for group, (into, out_of, power) in members.items():
        psd = source_density(math.sqrt(power), impedance, index[into],
                             index[out_of] if out_of is not None else None)
        sources[group] = (injection(len(ports), index[into], index[out_of] if out_of else None), psd)
    return sources


def referred(values, scale):
    return {name: value / scale ** 2 for name, value in values.items()}


def supplies(fast):
    """The supplies and references, with the bias's FAST pin at the level of the mode."""
    return SUPPLIES.replace(" MODE ", " hi " if fast else " lo ")


def sampling_phase(header, netlist, folder, kit_root, fast):
    text, core = netlist
    circuit = "\n".join([".include %s" % header, ".include %s" % (folder / "core_ports.spice"),
                         includes(text, folder, kit_root), supplies(fast), SAMPLING, SERVO_VC])
    impedance, densities, _ = measure(folder, "noise_sampling", circuit, SAMPLING_PORTS,
                                      ["vi", "b1", "b2", "x"], FREQUENCY, OPERATING_CHECK)
    conductance, capacitance = port_model(impedance, FREQUENCY)
    sources = group_sources(densities, impedance, SAMPLING_PORTS, lambda path: sampling_group(path, core))
    for name in ("input_switches_c1", "input_switches_c2", "top_plate_switch"):
        if name not in sources:
            raise NoiseError("sampling phase: no device found for %s" % name)
    x, b1, b2 = 3, 1, 2
    held = -(capacitance[x, b1] + capacitance[x, b2])
    raw = variances(conductance, capacitance, sources, capacitance[x, :])
    return referred(raw, held), {"c_sampling_ff": held * 1e15, "c_top_plate_ff": capacitance[x, x] * 1e15}


def amplification_phase(header, netlist, folder, kit_root, fast):
    text, core = netlist
    next_text, network = next_stage_netlist()
    (folder / "next_ports.spice").write_text(next_text)
    circuit = "\n".join([".include %s" % header, ".include %s" % (folder / "core_ports.spice"),
                         ".include %s" % (folder / "next_ports.spice"),
                         includes(text, folder, kit_root), supplies(fast), AMPLIFICATION, SERVO_VC])
    outputs = ["b1", "b2", "d1", "z", "o", "n1", "n2", "y"]
    impedance, densities, _ = measure(folder, "noise_amplification", circuit, AMPLIFICATION_PORTS,
                                      outputs, FREQUENCY, OPERATING_CHECK + TOP_PLATE_CHECK)
    conductance, capacitance = port_model(impedance, FREQUENCY)
    conductance, floating = ground_floating(conductance, capacitance, FREQUENCY)
    if floating != [0]:
        raise NoiseError("amplification phase: expected the top plate alone to float, found ports %s"
                         % floating)
    sources = group_sources(densities, impedance, AMPLIFICATION_PORTS,
                            lambda path: amplification_group(path, core, network))
    for name in ("ota_first_stage", "ota_second_stage", "flip_switch", "next_switches_c1"):
        if name not in sources:
            raise NoiseError("amplification phase: no device found for %s" % name)
    y, n1, n2 = 8, 6, 7
    held = -(capacitance[y, n1] + capacitance[y, n2])
    raw = referred(variances(conductance, capacitance, sources, capacitance[y, :]), held)
    x, b1, b2 = 0, 1, 2
    gain = (capacitance[x, b1] + capacitance[x, b2]) / capacitance[x, b2]
    next_stage = {name: value for name, value in raw.items() if name.startswith("next_")}
    own = referred({name: value for name, value in raw.items() if not name.startswith("next_")}, STAGE_GAIN)
    return own, next_stage, {"c_next_ff": held * 1e15, "stage_gain": gain}


def estimate(header, netlist, folder, kit_root=None, fast=False):
    """Input-referred noise of the converter in volts rms, an estimate from .noise densities
    by the state-space method.

    header, netlist: the sign-off header and the flat extracted mdac_core. folder: where
    the decks run. fast: the bias in its 40 MS/s mode. Returns input_referred_v,
    sampling_v, amplification_v, stage2_v, later_v, the variance of each source group referred to the input (contributions, in
    V^2, keyed sampling.NAME, amplification.NAME, next_sampling.NAME), the largest group
    and the capacitances found. Raises NoiseError on any failed run or odd number."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit_root = kit_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    text = Path(netlist).read_text()
    ported, core = core_netlist(text)
    (folder / "core_ports.spice").write_text(ported)

    sampling, found = sampling_phase(Path(header), (text, core), folder, kit_root, fast)
    source = sampling.pop("source", 0.0)
    own, next_stage, more = amplification_phase(Path(header), (text, core), folder, kit_root, fast)
    found.update(more)

    figures = pipeline(sum(sampling.values()), sum(own.values()), sum(next_stage.values()))
    contributions = {"sampling." + name: value for name, value in sampling.items()}
    contributions.update({"amplification." + name: value for name, value in own.items()})
    contributions.update({"next_sampling." + name: value / STAGE_GAIN ** 2 for name, value in next_stage.items()})
    result = {
        "input_referred_v": math.sqrt(figures["total"]),
        "sampling_v": math.sqrt(figures["stage1_sampling"]),
        "amplification_v": math.sqrt(figures["stage1_amplification"]),
        "stage2_v": math.sqrt(figures["stage2"]),
        "later_v": math.sqrt(sum(figures["stage%d" % stage] for stage in range(3, STAGES + 1))),
        "source_v": math.sqrt(source),
        "contributions": contributions,
        "largest": largest(contributions),
        "ktc_v": math.sqrt(BOLTZMANN * temperature(header) / (found["c_sampling_ff"] * 1e-15)),
    }
    result.update(found)
    for name, value in result.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise NoiseError("%s is not finite" % name)
    return result

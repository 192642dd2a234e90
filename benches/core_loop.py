#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.netlist import logical_lines, subcircuit_names  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOAD_CELLS = ["mdac_network", "comparator", "refladder", "bias"]
FIGURES = ["dc_gain_db", "pm_deg", "ugf_mhz", "beta", "beta_dc", "gbw_mhz", "ota_gain_db",
           "cm_pm_deg", "cm_gain_db", "cm_ugf_mhz", "idd_ua", "out_cm_v", "offset_mv"]
MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$", re.I)

DECK = """ELDRA MDAC core loop gain in the amplify configuration, loaded by the next stage

.include {header}
.include {netlist}
{includes}

* SUPPLIES AND REFERENCES
* The core has its own supply source so that its current can be read alone
VDD vdd 0 {{vdd}}
VDDC vddc 0 {{vdd}}
VRP srcp 0 0.85
RRP srcp vrefp 50
VRN srcn 0 0.35
RRN srcn vrefn 50
XREF vrefp vrefn th1p th1n th2p th2n vcmo 0 refladder
XBIAS ib1 vdd vdd vdd vcmi {mode} vdd 0 bias

* STATIC PHASE LEVELS
VHI hisrc 0 {{vdd}}
RHI hisrc hi 50
VLO losrc 0 0
RLO losrc lo 50
VCI cisrc 0 0.6
RCIP cisrc vinp 50
RCIN cisrc vinn 50

* CORE IN AMPLIFY, K = 0
* The last six nets are the loop breaks: top plates and pair gates, CMFB node and load gates
XCORE vinp vinn outp outn vrefp vrefn vcmi vcmo ib1 lo lo hi hi lo lo hi lo hi hi lo lo vddc 0
+ xp xpg xn xng vc vcg mdac_core

* DIFFERENTIAL PROBE
VPP xpg xp dc 0 ac 0
VPN xng xn dc 0 ac 0 180
IPP 0 xpg dc 0 ac 0
IPN 0 xng dc 0 ac 0 180

* COMMON-MODE PROBE
VCM vcg vc dc 0 ac 0
ICM 0 vcg dc 0 ac 0

* NEXT STAGE IN SAMPLING
XNEXT outp outn nxp nxn nop non vrefp vrefn vcmi hi hi lo lo hi lo hi lo hi lo hi vdd 0 mdac_network
RNOP nop vcmo 10k
RNON non vcmo 10k
XKH outp outn th1p th1n lo kh khb khr vdd 0 comparator
XKL outp outn th1n th1p lo kl klb klr vdd 0 comparator

* OPERATING POINT
* The loops close only through capacitors, so their DC states come through inductors
* that open above a few hertz, as in the schematic bench.
EXP xpset 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
EXN xnset 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
LXP xpset xp 1e9
LXN xnset xn 1e9
ECM vcset 0 vol='0.5*(v(outp) + v(outn)) - v(vcmo) + v(ib1)'
LCM vcset vc 1e9

.control
set num_threads=1
save all

* OPERATING POINT CHECK
op
let servo = abs(v(xpset) - v(xp)) + abs(v(xnset) - v(xn)) + abs(v(vcset) - v(vc))
let out_cm = 0.5*(v(outp) + v(outn))
let out_dm = v(outp) - v(outn)
if servo > 1e-3
  echo "Error: operating point not settled, servo error $&servo V"
  quit 1
end
if abs(out_cm - v(vcmo)) > 0.1
  echo "Error: output common mode $&out_cm V is far from VCMO"
  quit 1
end
let offset_mv = out_dm*1000
set out_cm_v = "$&out_cm"
set offset_mv = "$&offset_mv"

* DIFFERENTIAL VOLTAGE INJECTION
alter vpp acmag=0.5
alter vpn acmag=0.5
ac dec 20 100 10g
let tv = -(v(xp) - v(xn))/(v(xpg) - v(xng))
let ota = (v(outp) - v(outn))/(v(xng) - v(xpg))
set dvplot = $curplot
alter vpp acmag=0
alter vpn acmag=0

* DIFFERENTIAL CURRENT INJECTION
alter ipp acmag=0.5
alter ipn acmag=0.5
ac dec 20 100 10g
let ia = i(vpp) - i(vpn)
let ti = ia/(1 - ia)
alter ipp acmag=0
alter ipn acmag=0
let tv = {{$dvplot}}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let adb = db({{$dvplot}}.ota)
let tmag = mag(t)
let amag = mag({{$dvplot}}.ota)

let dc_gain = -1000
let ota_gain = -1000
let tmag1k = -1
let amag1k = -1
let tmag10m = -1
let amag10m = -1
let ugf = -1
let gbw = -1
let ph_ugf = 1000
meas ac dc_gain find tdb at=1k
meas ac ota_gain find adb at=1k
meas ac tmag1k find tmag at=1k
meas ac amag1k find amag at=1k
meas ac tmag10m find tmag at=10meg
meas ac amag10m find amag at=10meg
meas ac ugf when tdb=0 fall=1
meas ac gbw when adb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
if dc_gain < -999 or ota_gain < -999 or tmag1k < 0 or amag1k < 0 or tmag10m < 0 or amag10m < 0 or ugf < 0 or gbw < 0 or ph_ugf > 999
  echo "Error: a differential loop measure did not run"
  quit 1
end
* The phase is continuous from 100 Hz, so a loop that gains phase before crossover
* can read above zero; it is taken back into one turn below zero.
while ph_ugf > 0
  let ph_ugf = ph_ugf - 360
end
let pm = 180 + ph_ugf
let beta = tmag10m/amag10m
let beta_dc = tmag1k/amag1k
let ugf_mhz = ugf/1e6
let gbw_mhz = gbw/1e6
set dc_gain_db = "$&dc_gain"
set pm_deg = "$&pm"
set ugf_mhz = "$&ugf_mhz"
set beta = "$&beta"
set beta_dc = "$&beta_dc"
set gbw_mhz = "$&gbw_mhz"
set ota_gain_db = "$&ota_gain"

* COMMON-MODE VOLTAGE INJECTION
alter vcm acmag=1
ac dec 20 100 10g
let tvc = -v(vc)/v(vcg)
set cvplot = $curplot
alter vcm acmag=0

* COMMON-MODE CURRENT INJECTION
alter icm acmag=1
ac dec 20 100 10g
let iac = i(vcm)
let tic = iac/(1 - iac)
alter icm acmag=0
let tvc = {{$cvplot}}.tvc
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)

let cm_gain = -1000
let cm_ugf = -1
let cm_ph = 1000
meas ac cm_gain find tcdb at=1k
meas ac cm_ugf when tcdb=0 fall=1
meas ac cm_ph find tcph when tcdb=0 fall=1
if cm_gain < -999 or cm_ugf < 0 or cm_ph > 999
  echo "Error: a common-mode loop measure did not run"
  quit 1
end
while cm_ph > 0
  let cm_ph = cm_ph - 360
end
let cm_pm = 180 + cm_ph
let cm_ugf_mhz = cm_ugf/1e6
set cm_pm_deg = "$&cm_pm"
set cm_gain_db = "$&cm_gain"
set cm_ugf_mhz = "$&cm_ugf_mhz"

* SUPPLY CURRENT
* The servo inductors are cut to 1 H first, because 1e9 H stalls the first time steps
alter lxp 1
alter lxn 1
alter lcm 1
tran 0.1n 200n
let idd = 1
meas tran idd avg i(vddc) from=100n to=200n
if idd >= 0
  echo "Error: supply current measure did not run"
  quit 1
end
let idd_ua = -idd*1e6

echo "dc_gain_db = $dc_gain_db"
echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "beta = $beta"
echo "beta_dc = $beta_dc"
echo "gbw_mhz = $gbw_mhz"
echo "ota_gain_db = $ota_gain_db"
echo "cm_pm_deg = $cm_pm_deg"
echo "cm_gain_db = $cm_gain_db"
echo "cm_ugf_mhz = $cm_ugf_mhz"
echo "idd_ua = $&idd_ua"
echo "out_cm_v = $out_cm_v"
echo "offset_mv = $offset_mv"
quit 0
.endc
.end
"""


class BenchError(Exception):
    pass


def instantiates(lines, parent, instance):
    scope = None
    for line in lines:
        words = line.lower().split()
        if words and words[0] == ".subckt":
            scope = words[1]
        elif words and words[0] == ".ends":
            scope = None
        elif scope == parent and words and words[0] == instance:
            return True
    return False


def is_mos(words):
    nodes = [w for w in words[1:] if "=" not in w]
    return len(nodes) == 5 and MOS.match(nodes[-1]) is not None


def split_gates(words, renames):
    """Renames the gate net of a MOS line. Returns whether it did."""
    gate = words[2].lower()
    if gate in renames:
        words[2] = renames[gate]
        return True
    return False


def break_loops(text):
    """Splits the pair's gates from XP and XN and the load gates from the CMFB node, and
    brings the six nets out as ports of mdac_core.

    The extracted core is flat, with the OTA's nets as xota_NAME. The schematic keeps the
    OTA as a subcircuit, whose pair inputs are cut at its instance and whose VC becomes
    two new ports."""
    lines = logical_lines(text)
    cut = {"pair": 0, "vc": 0}
    output = []
    scope = None
    hierarchical = instantiates(lines, "mdac_core", "xota")
    for line in lines:
        words = line.split()
        lowered = [w.lower() for w in words]
        if lowered and lowered[0] == ".subckt":
            scope = lowered[1]
            if scope == "mdac_core":
                line = line + " xp xp_gate xn xn_gate xota_vc xota_vc_gate"
            elif scope == "ota" and hierarchical:
                line = line + " VC VC_GATE"
            output.append(line)
            continue
        if lowered and lowered[0] == ".ends":
            scope = None
        elif scope == "mdac_core" and words and is_mos(words):
            if split_gates(words, {"xp": "xp_gate", "xn": "xn_gate"}):
                cut["pair"] += 1
            elif split_gates(words, {"xota_vc": "xota_vc_gate"}):
                cut["vc"] += 1
            line = " ".join(words)
        elif scope == "mdac_core" and words and words[0].lower() == "xota":
            nodes = [w for w in words[1:] if "=" not in w]
            if [n.lower() for n in nodes[:2]] != ["xn", "xp"]:
                raise BenchError("XOTA's inputs are not XN and XP")
            words[1], words[2] = "xn_gate", "xp_gate"
            position = words.index(nodes[-1])
            words[position:position] = ["xota_vc", "xota_vc_gate"]
            cut["pair"] += 2
            line = " ".join(words)
        elif scope == "ota" and hierarchical and words and is_mos(words):
            if split_gates(words, {"vc": "VC_GATE"}):
                cut["vc"] += 1
            line = " ".join(words)
        output.append(line)
    if cut["pair"] < 2 or cut["vc"] < 2:
        raise BenchError("the loop breaks found %d pair gates and %d load gates"
                         % (cut["pair"], cut["vc"]))
    return "\n".join(output) + "\n"


def mode_level(fast):
    """The static level on the bias's FAST pin: the 40 MS/s mode or the 25 MS/s one."""
    return "hi" if fast else "lo"


def run(header, netlist, folder, fast=False):
    """Writes and runs the loop deck around the netlist; returns its figures."""
    text = Path(netlist).read_text()
    split = break_loops(text)

    # The load cells come from the schematic unless the netlist already has them
    defined = subcircuit_names(logical_lines(text))
    includes = [str(ROOT / "cells" / (name + ".spice")) for name in LOAD_CELLS if name not in defined]
    if "sg13g2_inv_1" in text.lower() and "sg13g2_inv_1" not in defined:
        includes.append(str(STDCELLS))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    core = folder / "core_split.spice"
    core.write_text(split)
    deck = folder / "core_loop.sp"
    deck.write_text(DECK.format(header=header, netlist=core, mode=mode_level(fast),
                                includes="\n".join(".include " + path for path in includes)))

    log = folder / "core_loop.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", output, re.M):
        if match.group(1) in FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass

    missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
    if result.returncode != 0 or missing or re.search(r"^Error", output, re.M | re.I):
        raise BenchError("ngspice exited with %d; figures missing: %s; see %s"
                         % (result.returncode, " ".join(missing) or "none", log))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain of the MDAC core in its amplify configuration.")
    parser.add_argument("--fast", action="store_true", help="bias in the 40 MS/s mode")
    args = parser.parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print("core_loop: %s is not set" % missing, file=sys.stderr)
        return 1

    try:
        figures = run(header, netlist, folder, args.fast)
    except (OSError, BenchError) as error:
        print("core_loop: %s" % error, file=sys.stderr)
        return 1
    for name in FIGURES:
        print("%s = %.6g" % (name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

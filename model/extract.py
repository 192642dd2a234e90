import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "include"))
sys.path.insert(0, str(ROOT))

import core_loop  # noqa: E402
from model.netlist import logical_lines, subcircuit_names  # noqa: E402
import residue_inputs  # noqa: E402
import residue_post  # noqa: E402
from waves import WaveError, falling_crossings, read_wave, rising_crossings  # noqa: E402

NETWORK = ROOT / "cells" / "mdac_network.spice"
RESIDUE_DECK = ROOT / "benches" / "residue.sp"
START_NS = 600.0            # tstart of the bench sources
VCM = 0.6

# Held levels of the long-period run: every K, and residues from -0.5 to +0.4 V
EXTRACTION_LEVELS = [-0.5, 0.45, -0.05, 0.22, -0.4, 0.1, -0.2]
EXTRACTION_PERIOD_NS = 120.0

# Levels of the run at the conversion period that sets the settling: large and small residues after steps of
# every size, three of them near 0.9 V between opposite residues, none on the residue table.
SETTLING_LEVELS = [0.48, -0.47, 0.46, -0.3, 0.45, 0.1, -0.48, 0.2, -0.05, 0.47, -0.45, -0.15, 0.3,
                   -0.4, 0.05, 0.42]


class ExtractionError(Exception):
    pass


def run_ngspice(folder, name, text):
    """Runs one deck; returns its output and the CPU seconds that it took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / (name + ".sp")
    deck.write_text(text)
    # The child's own resource usage, so that runs side by side each count their own time
    with open(folder / (name + ".log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / (name + ".log")).read_text(errors="replace")
    if process.returncode != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise ExtractionError(f"ngspice failed on {deck} (exit {process.returncode}); see {name}.log")
    return output, usage.ru_utime + usage.ru_stime


def network_line(name):
    """Nodes, model and parameters of one device of the MDAC network."""
    for line in NETWORK.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] == name:
            return words
    raise ExtractionError(f"{NETWORK.name} has no {name}")


# SUPPLIES, REFERENCES AND STATIC LEVELS
# The head of the DC and tracking decks, around the core's netlist
DECK_HEAD = """.include {header}
.include {netlist}
{includes}

VDD vdd 0 {{vdd}}
VRP srcp 0 0.85
RRP srcp vrefp 50
VRN srcn 0 0.35
RRN srcn vrefn 50
XREF vrefp vrefn th1p th1n th2p th2n vcmo 0 refladder
XBIAS ib1 vdd vdd vdd vcmi {mode} vdd 0 bias
VHI hi 0 {{vdd}}
VLO lo 0 0
"""

# OTA DC TRANSFER
DC_DECK = """ELDRA OTA differential DC transfer in the amplify configuration

""" + DECK_HEAD + """VCI cisrc 0 0.6
RCIP cisrc vinp 50
RCIN cisrc vinn 50

* CORE IN AMPLIFY, K = 0, PAIR GATES DRIVEN
XCORE vinp vinn outp outn vrefp vrefn vcmi vcmo ib1 lo lo hi hi lo lo hi lo hi hi lo lo vdd 0
+ xp xpg xn xng vc vcg mdac_core
VU u 0 0
EGP xpg 0 vol='v(vcmi) + 0.5*v(u)'
EGN xng 0 vol='v(vcmi) - 0.5*v(u)'
RXP xp vcmi 1g
RXN xn vcmi 1g

* CMFB HELD AT ITS OPERATING POINT
* The control node is set only by capacitors, so its DC level comes through the same
* servo as in the loop bench.
VCM vcg vc 0
ECM vcset 0 vol='0.5*(v(outp) + v(outn)) - v(vcmo) + v(ib1)'
LCM vcset vc 1e9

.control
set num_threads=1
dc vu {low} {high} {step}
let vo = v(outp) - v(outn)
wrdata {wave} vo
quit 0
.endc
.end
"""


def sweep(folder, name, header, netlist, includes, low, high, step, fast):
    output, cpu = run_ngspice(folder, name, DC_DECK.format(
        header=header, netlist=netlist, includes=includes, low=low, high=high, step=step,
        wave=name + ".txt", mode=core_loop.mode_level(fast)))
    data = np.loadtxt(Path(folder) / (name + ".txt"), ndmin=2)
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ExtractionError(f"{name}: the sweep wrote {data.shape[0]} points")
    return data[:, 0], data[:, 1], cpu


def ota_transfer(header, netlist, folder, fast=False, fit_range=0.55):
    """Third-order fit of the OTA's differential output against its pair-gate voltage."""
    text = Path(netlist).read_text()
    split = Path(folder) / "core_split.spice"
    Path(folder).mkdir(parents=True, exist_ok=True)
    split.write_text(core_loop.break_loops(text))
    defined = subcircuit_names(logical_lines(text))
    includes = "\n".join(".include " + str(ROOT / "cells" / (name + ".spice"))
                         for name in core_loop.LOAD_CELLS if name not in defined)

    # COARSE, THEN OVER THE LINEAR RANGE
    u, vo, cpu = sweep(folder, "ota_dc_coarse", header, split, includes, -4e-3, 4e-3, 2e-5, fast)
    if vo[0] < fit_range or vo[-1] > -fit_range:
        raise ExtractionError(f"the OTA's output spans {vo.min():.3f} to {vo.max():.3f} V "
                              f"over +-4 mV, not beyond +-{fit_range} V")
    inside = np.nonzero(np.abs(vo) <= fit_range + 0.1)[0]
    low, high = u[max(inside[0] - 1, 0)], u[min(inside[-1] + 1, len(u) - 1)]
    u_fine, vo_fine, cpu_fine = sweep(folder, "ota_dc_fine", header, split, includes,
                                      low, high, (high - low) / 400, fast)
    used = np.abs(vo_fine) <= fit_range
    if used.sum() < 20:
        raise ExtractionError(f"only {used.sum()} points of the fine sweep lie within +-{fit_range} V")
    coefficients = np.polyfit(u_fine[used], vo_fine[used], 3)
    fitted = np.polyval(coefficients, u_fine[used])
    p3, p2, p1, p0 = coefficients
    if p1 >= 0:
        raise ExtractionError("the OTA's fitted DC slope is not inverting")
    return {
        "ota_p0": p0, "ota_p1": p1, "ota_p2": p2, "ota_p3": p3,
        "ota_vsat": float(min(abs(vo.min()), abs(vo.max()))),
        "ota_fit_error_mv": float(np.max(np.abs(fitted - vo_fine[used]))) * 1e3,
        "ota_gain_db": 20 * math.log10(-p1),
        "cpu_s": cpu + cpu_fine,
    }


# LOOP DYNAMICS
def loop_dynamics(header, netlist, folder, fast=False):
    """Closed-loop natural frequency and damping from the loop bench's crossover and margin.

    A two-pole loop T = wt / (s (1 + s/p2)) crossing at wc with margin PM has
    p2 = wc tan(PM) and wt = wc / sin(PM); its closed loop has wn^2 = wt p2 and
    2 zeta wn = p2."""
    try:
        loop = core_loop.run(header, netlist, folder, fast)
    except core_loop.BenchError as error:
        raise ExtractionError(f"loop bench: {error}")
    crossover = 2 * math.pi * loop["ugf_mhz"] * 1e6
    margin = math.radians(loop["pm_deg"])
    if not 0 < margin < math.pi / 2:
        raise ExtractionError(f"a phase margin of {loop['pm_deg']} deg has no two-pole fit")
    second_pole = crossover * math.tan(margin)
    wt = crossover / math.sin(margin)
    return {
        "loop_wt": wt,
        "settle_wn": math.sqrt(wt * second_pole),
        "settle_zeta": 0.5 * math.sqrt(second_pole / wt),
        "beta": loop["beta"],
        "ugf_mhz": loop["ugf_mhz"],
        "pm_deg": loop["pm_deg"],
    }


# TRACKING
TRACK_DECK = """ELDRA stage-1 tracking delay in the sampling phase

""" + DECK_HEAD + """
* INPUT
* The bench's 50 ohm sources, driven differentially about the common mode
VSP sp 0 dc {vcm} ac 0.5
RSP sp vinp 50
VSN sn 0 dc {vcm} ac 0.5 180
RSN sn vinn 50

* CORE SAMPLING: TOP PLATES TO VCMI, BOTTOM PLATES ON THE INPUT, OUTPUTS SHORTED
XCORE vinp vinn outp outn vrefp vrefn vcmi vcmo ib1 hi hi lo lo hi lo hi lo hi lo hi lo vdd 0
+ xp xpg xn xng vc vcg mdac_core
VGP xpg xp 0
VGN xng xn 0

* CMFB HELD AT ITS OPERATING POINT
VCM vcg vc 0
ECM vcset 0 vol='0.5*(v(outp) + v(outn)) - v(vcmo) + v(ib1)'
LCM vcset vc 1e9

.control
set num_threads=1
{steps}
quit 0
.endc
.end
"""
TRACK_STEP = """alter VSP dc={positive:.6g}
alter VSN dc={negative:.6g}
ac lin 1 {frequency:g} {frequency:g}
let sampled = v({b1p}) + v({b2p}) - 2*v(xp) - v({b1n}) - v({b2n}) + 2*v(xn)
let ratio = sampled / (2*(v(vinp) - v(vinn)))
let delay = -atan(imag(ratio)/real(ratio)) / (2*pi*{frequency:g})
let delay_real = real(delay)
let gain_real = real(mag(ratio))
echo "track {level:.6g} $&delay_real $&gain_real"
"""
# Differential levels of the tracking table, in V; the model holds the end values beyond them
TRACK_POINTS = 21
TRACK_STEP_V = 0.05
TRACK_FREQUENCY = 1e6


def track_levels():
    return (np.arange(TRACK_POINTS) - (TRACK_POINTS - 1) / 2) * TRACK_STEP_V


def tracking(header, netlist, folder, fast=False):
    """Delay of stage 1's sampled differential charge behind the differential input at its pins,
    at each level of the tracking table.

    It is the small-signal phase at 1 MHz of the voltage across the four sampling capacitors,
    in the sampling phase with the bench's sources. The input switches' on-resistance peaks
    near the common mode and acts on the sampling capacitor together with the bottom plate's
    junctions and wiring, so neither the resistance alone nor the capacitor alone gives it."""
    text = Path(netlist).read_text()
    lines = logical_lines(text)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    split = folder / "core_split.spice"
    split.write_text(core_loop.break_loops(text))
    defined = subcircuit_names(lines)
    includes = "\n".join(".include " + str(ROOT / "cells" / (name + ".spice"))
                         for name in core_loop.LOAD_CELLS if name not in defined)

    # The schematic keeps the network as a subcircuit; the extracted core names its nets xnet_NAME
    separator = "." if core_loop.instantiates(lines, "mdac_core", "xnet") else "_"
    plates = {name: f"xcore.xnet{separator}{name}" for name in ("b1p", "b2p", "b1n", "b2n")}
    levels = track_levels()
    steps = "".join(TRACK_STEP.format(positive=VCM + level / 2, negative=VCM - level / 2, level=level,
                                      frequency=TRACK_FREQUENCY, **plates) for level in levels)
    output, cpu = run_ngspice(folder, "tracking", TRACK_DECK.format(
        header=header, netlist=split, includes=includes, mode=core_loop.mode_level(fast), vcm=VCM, steps=steps))
    points = re.findall(r"^track (\S+) (\S+) (\S+)\s*$", output, re.M)
    if len(points) != len(levels):
        raise ExtractionError(f"the tracking deck printed {len(points)} delays, not {len(levels)}")
    delay = np.array([float(value) for _, value, _ in points])
    gain = np.array([float(value) for _, _, value in points])
    if not np.all(np.isfinite(delay) & (delay > 0) & (delay < 5e-9)) or not np.all(np.abs(gain - 1) < 0.2):
        raise ExtractionError("the tracking deck gave a delay outside 0 to 5 ns or a gain far from 1")
    return {
        "track_points": TRACK_POINTS, "track_step": TRACK_STEP_V,
        **{f"track_delay_{index}": float(value) for index, value in enumerate(delay)},
        "spread_ps": float(delay.max() - delay.min()) * 1e12,
        "cpu_s": cpu,
    }


# SETTLING
def settle(v0, vf, t, slew_rate, wt, wn, zeta):
    """The stage model's amplification (eldra_model_pkg::settle) for arrays of t in seconds."""
    t = np.asarray(t, dtype=float)
    elapsed = t
    error = vf - v0
    direction = 1.0 if error >= 0 else -1.0
    linear_limit = slew_rate / wt
    slope = 0.0
    slewing = np.zeros(t.shape, dtype=bool)
    if error * direction > linear_limit:
        t_slew = (error * direction - linear_limit) / slew_rate
        slewing = t <= t_slew
        t = t - t_slew
        error = direction * linear_limit
        slope = -direction * slew_rate
    if zeta < 0.999:
        wd = wn * math.sqrt(1 - zeta * zeta)
        b = (slope + zeta * wn * error) / wd
        linear = vf - np.exp(-zeta * wn * t) * (error * np.cos(wd * t) + b * np.sin(wd * t))
    elif zeta <= 1.001:
        linear = vf - np.exp(-wn * t) * (error + (slope + wn * error) * t)
    else:
        s1 = -wn * (zeta - math.sqrt(zeta * zeta - 1))
        s2 = -wn * (zeta + math.sqrt(zeta * zeta - 1))
        c2 = (slope - s1 * error) / (s2 - s1)
        linear = vf - ((error - c2) * np.exp(s1 * t) + c2 * np.exp(s2 * t))
    return np.where(slewing, v0 + direction * slew_rate * elapsed, linear)


TAIL_GRID = np.geomspace(2e-9, 300e-9, 40)


def fit_tail(steps, slew_rate, memory, wt, wn, zeta):
    """Gain and time constant of the slow tail that reproduce the residues of a run at the
    conversion period.

    Each step is (previous residue, settled target, window, measured residue). Slewing,
    start state and the loop's two poles (wt, wn, zeta) are measured elsewhere. The tail is
    a share of the step, at most all of it, that decays with its own time constant; its
    gain is a least-squares fit at each time constant, and the pair with the least worst
    error wins. The windows are nearly equal, so a short time constant with a large gain
    and a long one with a small gain fit alike; the gain bound keeps the pair physical."""
    previous, target, window, measured = (np.array(column, dtype=float) for column in zip(*steps))
    start = memory * previous
    miss = np.array([float(settle(v0, vf, t, slew_rate, wt, wn, zeta))
                     for v0, vf, t in zip(start, target, window)]) - measured
    best = (float(np.max(np.abs(miss))), 0.0, TAIL_GRID[0])
    for tau in TAIL_GRID:
        shape = (target - start) * np.exp(-window / tau)
        if shape @ shape == 0:
            continue
        gain = float(shape @ miss / (shape @ shape))
        worst = float(np.max(np.abs(miss - gain * shape)))
        if abs(gain) <= 1 and worst < best[0]:
            best = (worst, gain, tau)
    worst, gain, tau = best
    return {"tail_gain": gain, "tail_tau": tau, "settle_fit_mv": worst * 1e3}


def first_conversion_ns(period_ns):
    """The first clock period that starts after the reset and CMFB settling of the residue deck."""
    return math.ceil(START_NS / period_ns - 1e-9) * period_ns


def stage_deck(header, netlist, levels, period_ns, nonoverlap_ns, fast, extra_saves=()):
    """The residue deck around the given netlist, with its own level table, period and mode."""
    start = first_conversion_ns(period_ns)
    text = RESIDUE_DECK.read_text()
    replacements = [
        (".include $ROOT/cells/mdac_core.spice",
         f".include {header}\n.include {netlist}\n.include {core_loop.STDCELLS}"),
        (".param period=40n nonoverlap=1.5n fast=0",
         f".param period={period_ns:g}n nonoverlap={nonoverlap_ns:g}n fast={int(fast)}"),
        (".include $ROOT/benches/include/residue_inputs.inc",
         residue_inputs.deck_text(levels, f"{start:g}n")),
        (".tran 1n {tstart + 35*period} uic", f".tran 1n {{{start:g}n + {len(levels) + 1}*period}} uic"),
    ]
    for old, new in replacements:
        if old not in text:
            raise ExtractionError(f"{RESIDUE_DECK.name} no longer holds '{old}'")
        text = text.replace(old, new)
    text = text.replace("$ROOT", str(ROOT))
    if extra_saves:
        for old in ("save vinp vinn xs1.se xs2.se r1p r1n d1h d1l vdd vrefp vrefn",
                    "wrdata residue_wave.txt vinp vinn sample read r1p r1n d1h d1l vdd vrefp vrefn"):
            if old not in text:
                raise ExtractionError(f"{RESIDUE_DECK.name} no longer holds '{old}'")
            text = text.replace(old, old + " " + " ".join(extra_saves))
    return text


def following(events, instants):
    """The first event after each instant."""
    index = np.searchsorted(events, instants, side="right")
    if np.any(index >= len(events)):
        raise ExtractionError("an expected clock edge is missing at the end of the run")
    return events[index]


def preceding(events, instants):
    index = np.searchsorted(events, instants, side="left") - 1
    if np.any(index < 0):
        raise ExtractionError("an expected clock edge is missing at the start of the run")
    return events[index]


EXTRACTION_COLUMNS = residue_post.COLUMNS + ("phi1", "phi2", "clkd", "ref_p", "ref_n", "ref_z")


def stage_run(header, netlist, folder, name, levels, period_ns, nonoverlap_ns, fast):
    saves = ("phi1", "phi2", "clkd", "xs1.sp", "xs1.sn", "xs1.sz")
    text = stage_deck(header, netlist, levels, period_ns, nonoverlap_ns, fast, saves)
    text = text.replace("wrdata residue_wave.txt vinp vinn sample read r1p r1n d1h d1l vdd vrefp vrefn "
                        + " ".join(saves),
                        "let ref_p = v(xs1.sp)\nlet ref_n = v(xs1.sn)\nlet ref_z = v(xs1.sz)\n"
                        f"wrdata {name}_wave.txt vinp vinn sample read r1p r1n d1h d1l vdd vrefp vrefn "
                        "phi1 phi2 clkd ref_p ref_n ref_z")
    _, cpu = run_ngspice(folder, name, text)
    try:
        wave = read_wave(Path(folder) / f"{name}_wave.txt", EXTRACTION_COLUMNS)
    except WaveError as error:
        raise ExtractionError(str(error))
    return stage_figures(wave, len(levels), period_ns) | {"cpu_s": cpu}


def stage_timing(header, netlist, folder, nonoverlap_ns, fast=False):
    """Clock and comparator delays, slew rate and settled residues of stage 1 from a run
    at a long period, where every amplification settles."""
    return stage_run(header, netlist, folder, "stage_extraction", EXTRACTION_LEVELS,
                     EXTRACTION_PERIOD_NS, nonoverlap_ns, fast)


def stage_settling(header, netlist, folder, nonoverlap_ns, period_ns=40.0, fast=False):
    """Residues of stage 1 at the converter's own period, on levels of its own."""
    return stage_run(header, netlist, folder, "stage_settling", SETTLING_LEVELS, period_ns, nonoverlap_ns,
                     fast)


def stage_figures(wave, conversions, period_ns):
    time = wave["time"]
    half = float(np.median(wave["vdd"])) / 2
    start = first_conversion_ns(period_ns) * 1e-9
    period = period_ns * 1e-9
    stop = start + conversions * period

    # CLOCK EDGES
    phi1_rise = rising_crossings(time, wave["phi1"], half)
    phi1_fall = falling_crossings(time, wave["phi1"], half)
    phi2_rise = rising_crossings(time, wave["phi2"], half)
    clkd_rise = rising_crossings(time, wave["clkd"], half)
    samples = falling_crossings(time, wave["sample"], half)
    samples = samples[(samples >= start) & (samples < stop)]
    if len(samples) != conversions:
        raise ExtractionError(f"stage 1 sampled {len(samples)} times, not {conversions}")
    reads = following(falling_crossings(time, wave["read"], half), samples)
    early_delay = np.median(samples - preceding(phi1_fall, samples))
    clkd_delay = np.median(following(clkd_rise, samples - period) - following(phi1_rise, samples - period))

    # AMPLIFICATION START
    # The reference switch that closes is the first of the three gates to rise after PHI2.
    amplify = following(phi2_rise, samples)
    starts = []
    for begin, end in zip(amplify, reads):
        closing = [edge for name in ("ref_p", "ref_n", "ref_z")
                   for edge in rising_crossings(time, wave[name], half) if begin < edge < end]
        if not closing:
            raise ExtractionError(f"no reference switch closes after PHI2 at {begin * 1e9:.1f} ns")
        starts.append(min(closing))
    starts = np.array(starts)

    # COMPARATOR DELAY
    delays = []
    for name in ("d1h", "d1l"):
        for edge in np.concatenate([rising_crossings(time, wave[name], half),
                                    falling_crossings(time, wave[name], half)]):
            last = samples[samples < edge]
            if len(last) and edge - last[-1] < 5e-9:
                delays.append(edge - last[-1])
    if not delays:
        raise ExtractionError("no decision changed within 5 ns of a sample")

    # RESIDUES AND SLEW RATE
    residue = wave["r1p"] - wave["r1n"]
    slew = 0.0
    for begin, end in zip(starts, reads):
        inside = (time >= begin) & (time <= end)
        if inside.sum() < 3:
            raise ExtractionError("an amplification holds fewer than 3 time points")
        slope = np.abs(np.diff(residue[inside]) / np.diff(time[inside]))
        slew = max(slew, float(slope.max()))
    # START STATE
    # The output is shorted while the stage samples; what is left of the last residue 1 ns
    # before PHI2 rises is the state the amplification starts from.
    read_values = np.interp(reads, time, residue)
    if conversions > 2:
        left = np.interp(amplify[1:] - 1e-9, time, residue)
        previous = read_values[:-1]
        memory = float(np.dot(left, previous) / np.dot(previous, previous))
    else:
        memory = 0.0

    high = np.interp(reads, time, wave["d1h"]) > half
    low = np.interp(reads, time, wave["d1l"]) > half
    window = (time >= start) & (time <= stop)
    return {
        "early_delay_ns": early_delay * 1e9,
        "clkd_delay_ns": clkd_delay * 1e9,
        "start_delay_ns": float(np.median(starts - amplify)) * 1e9,
        "comparator_delay_ns": float(np.median(delays)) * 1e9,
        "slew_max": slew,
        "vref": float(np.mean(wave["vrefp"][window] - wave["vrefn"][window])),
        "vin": np.interp(samples, time, wave["vinp"]) - np.interp(samples, time, wave["vinn"]),
        "k": np.where(high, 1, np.where(low, 0, -1)),
        "residue": read_values,
        "memory": memory,
        "window": reads - starts,
    }


def residue_table(header, netlist, folder, nonoverlap_ns, period_ns=40.0, fast=False):
    """The residue bench's own table on transistors: 34 inputs, each after the opposite
    full-scale residue, read at the fall of stage 2's early phase."""
    levels = residue_inputs.LEVELS
    text = stage_deck(header, netlist, levels, period_ns, nonoverlap_ns, fast)
    _, cpu = run_ngspice(folder, "residue_table", text)
    arguments = residue_post.arguments(["--start-ns", f"{first_conversion_ns(period_ns):g}",
                                        "--conversions", str(len(levels)),
                                        "--period-ns", f"{period_ns:g}", "--vref", "0.5"])
    try:
        wave = read_wave(Path(folder) / "residue_wave.txt", residue_post.COLUMNS)
        result = residue_post.evaluate(wave, arguments)
    except WaveError as error:
        raise ExtractionError(str(error))
    return result | {"cpu_s": cpu, "levels": levels}

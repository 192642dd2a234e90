import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "converter_post.py"

PERIOD = 40e-9
RAMP_START = 200e-9
CONVERSIONS = 128
LATENCY = 3
BITS = 6
VDD = 1.2
FIRST_SAMPLE = RAMP_START + 15e-9
ARGS = ["--ramp-start-ns", "200", "--conversions", str(CONVERSIONS), "--period-ns", "40",
        "--latency-periods", str(LATENCY), "--full-scale", "1.0", "--bits", str(BITS)]

# Written in this order, which differs from the order the script asks for.
FILE_COLUMNS = ["time", "ivdd", "v(clkd)", "vdd", "v(p1e)", "vinn", "vinp"]
EVENT_NAMES = ["dvalid", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0", "xcor.clkd_d"]


def sample_instant(index):
    return FIRST_SAMPLE + index * PERIOD


def ramp(time):
    """Differential input that sits a quarter code above a code edge at even samples, so that
    sampling on the wrong p1e edge (about 0.25 LSB earlier) changes the ideal code."""
    return -0.5 + ((time - FIRST_SAMPLE) / PERIOD + 0.25) / CONVERSIONS


def ideal(index):
    return int(np.clip(np.floor(2 ** BITS * (ramp(sample_instant(index)) + 0.5)), 0, 2 ** BITS - 1))


def steps(changes, initial, edge):
    """Breakpoints of a signal that moves to each level at each instant with a linear edge."""
    times, levels = [0.0], [initial]
    for when, level in changes:
        times += [when - edge / 2, when + edge / 2]
        levels += [levels[-1], level]
    return np.array(times), np.array(levels)


def clock(delay):
    changes = []
    for index in range(-4, CONVERSIONS + 4):
        fall = sample_instant(index) + delay
        changes += [(fall - PERIOD / 2 + 1e-9, VDD), (fall, 0.0)]
    return steps(changes, 0.0, 0.2e-9)


def supply_current():
    stop = RAMP_START + CONVERSIONS * PERIOD
    changes = [(RAMP_START - 5e-9, 1.25e-3)]
    for index in range(CONVERSIONS + 1):
        changes += [(RAMP_START + 5e-9 + index * PERIOD, 3.25e-3), (RAMP_START + 25e-9 + index * PERIOD, 1.25e-3)]
    changes = [change for change in changes if change[0] < stop + 5e-9] + [(stop + 5e-9, 20e-3)]
    return steps(changes, 20e-3, 0.1e-9)


def write_wave(folder, errors=None, swap_inputs=False, dvalid_gap=None, drop_p1e_fall=None, unknown_at=None):
    """A converter run as ngspice wrdata writes it, with output codes off by errors[index]."""
    errors = errors or {}
    signals = {}
    signals["p1e"] = clock(0.0)
    signals["clkd"] = clock(0.4e-9)
    if drop_p1e_fall is not None:
        times, levels = signals["p1e"]
        fall = sample_instant(drop_p1e_fall)
        levels = np.where((times > fall - PERIOD / 2) & (times < fall + PERIOD / 2 + 2e-9), VDD, levels)
        signals["p1e"] = (times, levels)

    codes = {index: int(np.clip(ideal(index) + errors.get(index, 0), 0, 2 ** BITS - 1))
             for index in range(-4, CONVERSIONS + 4)}
    events = {name: [] for name in EVENT_NAMES}
    for index, code in codes.items():
        when = sample_instant(index) + 2.5 * PERIOD + 3e-9
        for bit in range(BITS):
            events[f"dout{bit}"].append((when, str(code >> bit & 1)))
    events["dvalid"].append((sample_instant(-2) + 2.5 * PERIOD + 1e-9, "1"))
    if dvalid_gap is not None:
        read = sample_instant(dvalid_gap) + LATENCY * PERIOD
        events["dvalid"] += [(read - 5e-9, "0"), (read + 5e-9, "1")]
    if unknown_at is not None:
        read = sample_instant(unknown_at) + LATENCY * PERIOD
        events["dout2"] += [(read - 5e-9, "x"), (read + 5e-9, "1")]
    for index in range(-4, CONVERSIONS + 4):
        fall = sample_instant(index) + 0.4e-9 + 10e-12
        events["xcor.clkd_d"] += [(fall - PERIOD / 2 + 1e-9, "1"), (fall, "0")]
    write_vcd(folder / "converter_dout.vcd", events)
    signals["ivdd"] = supply_current()

    end = sample_instant(CONVERSIONS + 3)
    grid = [np.arange(0.0, end, 2e-9)] + [times for times, _ in signals.values()]
    time = np.unique(np.concatenate(grid))
    time = time[time <= end]
    columns = {name: np.interp(time, *signal) for name, signal in signals.items()}
    columns["time"] = time
    columns["vdd"] = np.full_like(time, VDD)
    positive, negative = 0.6 + ramp(time) / 2, 0.6 - ramp(time) / 2
    columns["vinp"], columns["vinn"] = (negative, positive) if swap_inputs else (positive, negative)

    names = [re.sub(r"v\((\w+)\)", r"\1", name) for name in FILE_COLUMNS]
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<15}" for name in FILE_COLUMNS)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in table]
    path = folder / "converter_wave.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_vcd(path, events):
    """Value changes as ngspice eprvcd writes them: femtosecond stamps, the initial values unstamped."""
    codes = {name: chr(ord("!") + place) for place, name in enumerate(events)}
    lines = ["$date today $end", "$version ngspice 45 $end", "$timescale 1 fs $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in events]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{codes[name]}" for name in events] + ["$end"]
    changes = sorted((round(when * 1e15), state + codes[name])
                     for name, history in events.items() for when, state in history)
    stamp = None
    for when, change in changes:
        if when != stamp:
            lines.append(f"#{when}")
            stamp = when
        lines.append(change)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, args=ARGS):
    done = subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done, {name: float(value) for name, value in figures.items()}


def figures_of(folder, **wave):
    write_wave(folder, **wave)
    done, figures = run(folder)
    assert done.returncode == 0, done.stderr
    return figures


def assert_fails(folder, message):
    done, figures = run(folder)
    assert done.returncode != 0
    assert figures == {}
    assert re.search(message, done.stderr), done.stderr


# FIGURES
def test_ideal_converter(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["codes_seen"] == 64
    assert figures["max_error_lsb"] == 0


@pytest.mark.parametrize("shift", [1, 2, -1])
def test_shifted_output(tmp_path, shift):
    figures = figures_of(tmp_path, errors={index: shift for index in range(CONVERSIONS)})
    assert figures["max_error_lsb"] == abs(shift)
    assert figures["codes_seen"] == 64 - abs(shift)


def test_reversed_bit_order(tmp_path):
    write_wave(tmp_path)
    path = tmp_path / "converter_dout.vcd"
    text = path.read_text()
    for bit in range(BITS):
        text = text.replace(f" dout{bit} $end", f" bit{BITS - 1 - bit} $end")
    path.write_text(text.replace(" bit", " dout"))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["max_error_lsb"] >= 31


def test_swapped_inputs(tmp_path):
    figures = figures_of(tmp_path, swap_inputs=True)
    assert figures["max_error_lsb"] == 63


@pytest.mark.parametrize("first, last", [(3, -2), (2, -3)])
def test_worst_error_anywhere(tmp_path, first, last):
    figures = figures_of(tmp_path, errors={0: first, CONVERSIONS - 1: last})
    assert figures["max_error_lsb"] == 3


def test_error_outside_window_ignored(tmp_path):
    figures = figures_of(tmp_path, errors={-1: 5, CONVERSIONS: 5})
    assert figures["max_error_lsb"] == 0


def test_power(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["power_mw"] == pytest.approx(VDD * 2.25e-3 * 1e3, rel=0.01)


def test_first_conversions_are_shown(tmp_path):
    write_wave(tmp_path)
    done, _ = run(tmp_path)
    rows = [line.split() for line in done.stdout.splitlines() if re.match(r"\s+\d+\s", line)]
    assert len(rows) >= 4
    assert [int(row[3]) for row in rows[:4]] == [ideal(index) for index in range(4)]
    assert float(rows[0][1]) == pytest.approx(sample_instant(0) * 1e9, abs=0.01)


# FAILURES
@pytest.mark.parametrize("column", ["v(p1e)", "v(clkd)", "ivdd"])
def test_missing_column(tmp_path, column):
    path = write_wave(tmp_path)
    lines = path.read_text().splitlines()
    position = lines[0].split().index(column)
    path.write_text("\n".join(" ".join(word for place, word in enumerate(line.split()) if place != position)
                              for line in lines) + "\n")
    assert_fails(tmp_path, "no column")


@pytest.mark.parametrize("garble", ["abc", "nan", "cut"])
def test_garbled_line(tmp_path, garble):
    path = write_wave(tmp_path)
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    words = lines[middle].split()
    if garble == "cut":
        words = words[:-3]
    else:
        words[5] = garble
    lines[middle] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, f":{middle + 1}:")


def test_missing_file(tmp_path):
    assert_fails(tmp_path, "cannot read")


# FAILURES OF THE EVENT FILE
def test_missing_event_file(tmp_path):
    write_wave(tmp_path)
    (tmp_path / "converter_dout.vcd").unlink()
    assert_fails(tmp_path, "cannot read .*converter_dout.vcd")


@pytest.mark.parametrize("name", ["dvalid", "dout3", "xcor.clkd_d"])
def test_missing_event_signal(tmp_path, name):
    write_wave(tmp_path)
    path = tmp_path / "converter_dout.vcd"
    path.write_text(path.read_text().replace(f" {name} $end", " other $end"))
    assert_fails(tmp_path, f"no signal {re.escape(name)}")


def test_garbled_event_file(tmp_path):
    write_wave(tmp_path)
    path = tmp_path / "converter_dout.vcd"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "#12x4"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, "not a number")


def test_event_file_cut_short(tmp_path):
    write_wave(tmp_path)
    path = tmp_path / "converter_dout.vcd"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    assert_fails(tmp_path, "output events end at")


def test_unknown_output_at_a_read(tmp_path):
    write_wave(tmp_path, unknown_at=40)
    assert_fails(tmp_path, "dout2 is x at")


def test_dvalid_low_at_a_read(tmp_path):
    write_wave(tmp_path, dvalid_gap=60)
    assert_fails(tmp_path, "dvalid is low")


def test_missing_sampling_edge(tmp_path):
    write_wave(tmp_path, drop_p1e_fall=70)
    assert_fails(tmp_path, "127 times")


def test_run_too_short(tmp_path):
    path = write_wave(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert_fails(tmp_path, "covers")


def test_argument_required(tmp_path):
    write_wave(tmp_path)
    done, figures = run(tmp_path, ARGS[2:])
    assert done.returncode != 0
    assert figures == {}

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import test_converter_post as ramp_bench  # noqa: E402

SCRIPT = ROOT / "benches" / "converter_sine_post.py"
BIN = 63
AMPLITUDE = 0.47202
ARGS = ["--start-ns", "200", "--conversions", str(ramp_bench.CONVERSIONS), "--period-ns", "40",
        "--latency-periods", str(ramp_bench.LATENCY), "--full-scale", "1.0", "--bits", str(ramp_bench.BITS)]


def sine(time):
    phase = 2 * np.pi * BIN * (time - ramp_bench.FIRST_SAMPLE) / (ramp_bench.CONVERSIONS * ramp_bench.PERIOD)
    return AMPLITUDE * np.sin(phase + 0.3)


@pytest.fixture
def sine_input(monkeypatch):
    monkeypatch.setattr(ramp_bench, "ramp", sine)


def ideal_codes():
    return np.array([ramp_bench.ideal(index) for index in range(ramp_bench.CONVERSIONS)])


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), *ARGS], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done, {name: float(value) for name, value in figures.items()}


def write_probe(folder, delay=lambda level: 0.2e-9, vref=0.5, drop=None):
    """Stage 1's residue, decisions and switch gates as the sine deck writes them, for a stage
    that samples its input delay(level) late and amplifies exactly."""
    vdd = ramp_bench.VDD
    names = ["phi2", "r1", "p2e", "d1h", "d1l", "ref_p", "ref_n", "ref_z"]
    changes = {name: [] for name in names}
    for index in range(-4, ramp_bench.CONVERSIONS + 4):
        sampled = ramp_bench.sample_instant(index)
        level = sine(sampled)
        k = 1 if level > vref / 4 else (0 if level > -vref / 4 else -1)
        residue = 2 * sine(sampled - delay(level)) - k * vref
        changes["phi2"] += [(sampled + 1.5e-9, vdd), (sampled + 19.5e-9, 0.0)]
        changes["p2e"] += [(sampled + 1.8e-9, vdd), (sampled + 19.8e-9, 0.0)]
        changes["r1"] += [(sampled + 3e-9, residue), (sampled + 39e-9, 0.0)]
        changes["d1h"] += [(sampled + 0.8e-9, vdd if k == 1 else 0.0)]
        changes["d1l"] += [(sampled + 0.8e-9, vdd if k >= 0 else 0.0)]
        switch = {1: "ref_p", 0: "ref_z", -1: "ref_n"}[k]
        changes[switch] += [(sampled + 2.5e-9, vdd), (sampled + 19.5e-9, 0.0)]
    end = ramp_bench.sample_instant(ramp_bench.CONVERSIONS + 3)
    signals = {name: ramp_bench.steps(history, 0.0, 0.1e-9) for name, history in changes.items()}
    time = np.unique(np.concatenate([np.arange(0.0, end, 2e-9)] + [times for times, _ in signals.values()]))
    time = time[time <= end]
    written = [name for name in names if name != drop]
    columns = [time] + [np.interp(time, *signals[name]) for name in written]
    lines = [" ".join(["time"] + written)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (folder / "converter_probe.txt").write_text("\n".join(lines) + "\n")


def figures_of(folder, probe=None, **wave):
    ramp_bench.write_wave(folder, **wave)
    write_probe(folder, **(probe or {}))
    done, figures = run(folder)
    assert done.returncode == 0, done.stderr
    return figures


# FIGURES
def test_ideal_converter_loses_nothing(tmp_path, sine_input):
    figures = figures_of(tmp_path)
    expected = measure.spectrum(ideal_codes(), BIN)["sndr_db"]
    assert figures["signal_bin"] == BIN
    assert figures["sndr_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["ideal_sndr_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["sndr_loss_db"] == pytest.approx(0.0, abs=1e-3)


def test_code_errors_are_a_loss_not_a_gain(tmp_path, sine_input):
    # One code high on every fourth sample: a known added error, so a known loss
    errors = {index: 1 for index in range(0, ramp_bench.CONVERSIONS, 4)}
    figures = figures_of(tmp_path, errors=errors)
    codes = ideal_codes()
    erred = np.clip(codes + np.array([errors.get(index, 0) for index in range(len(codes))]), 0, 63)
    loss = measure.spectrum(codes, BIN)["sndr_db"] - measure.spectrum(erred, BIN)["sndr_db"]
    assert loss > 0.5
    assert figures["sndr_loss_db"] == pytest.approx(loss, abs=1e-3)
    assert figures["max_error_lsb"] == 1


def test_offset_alone_is_no_loss(tmp_path, sine_input):
    errors = {index: 1 for index in range(-4, ramp_bench.CONVERSIONS + 4)}
    figures = figures_of(tmp_path, errors=errors)
    assert figures["sndr_loss_db"] == pytest.approx(0.0, abs=0.05)


# STAGE 1
def test_constant_delay_is_fitted_and_leaves_no_error(tmp_path, sine_input):
    figures = figures_of(tmp_path)
    assert figures["sampling_delay_ps"] == pytest.approx(200.0, abs=2.0)
    assert figures["residue_error_mv"] < 0.2
    assert figures["amplify_start_max_ns"] == pytest.approx(1.0, abs=0.01)


def test_early_sample_is_a_negative_delay(tmp_path, sine_input):
    figures = figures_of(tmp_path, probe={"delay": lambda level: -0.2e-9})
    assert figures["sampling_delay_ps"] == pytest.approx(-200.0, abs=2.0)


@pytest.mark.parametrize("probe_delay, aligned", [(0.3e-9, True), (-0.3e-9, False)])
def test_codes_of_a_late_sample_against_the_aligned_quantiser(tmp_path, sine_input, monkeypatch,
                                                              probe_delay, aligned):
    # The codes quantise the input 0.3 ns before the early phase's fall. When the residue says
    # the same, only the aligned figure reads about zero; the test wave's 2 ns grid leaves
    # a few hundredths of a dB.
    late = 0.3e-9
    monkeypatch.setattr(ramp_bench, "ideal", lambda index: int(np.clip(np.floor(
        64 * (sine(ramp_bench.sample_instant(index) - late) + 0.5)), 0, 63)))
    figures = figures_of(tmp_path, probe={"delay": lambda level: probe_delay})
    assert figures["sndr_loss_db"] > 0.2
    if aligned:
        assert abs(figures["aligned_loss_db"]) < 0.05
    else:
        assert figures["aligned_loss_db"] > 0.2


def test_delay_that_moves_with_the_level_is_an_error(tmp_path, sine_input):
    # 0.47 ns at zero, 0.24 ns at +-0.5 V: about 0.23 ns of spread at up to 36 mV/ns
    figures = figures_of(tmp_path, probe={"delay": lambda level: 0.47e-9 - 0.46e-9 * abs(level)})
    assert 2.0 < figures["residue_error_mv"] < 5.0


# BROKEN RUNS
def test_probe_without_a_column_fails(tmp_path, sine_input):
    ramp_bench.write_wave(tmp_path)
    write_probe(tmp_path, drop="p2e")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and figures == {}
    assert "p2e" in done.stderr


def test_missing_probe_fails(tmp_path, sine_input):
    ramp_bench.write_wave(tmp_path)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and figures == {}
    assert "converter_probe.txt" in done.stderr


def test_missing_events_fail(tmp_path, sine_input):
    ramp_bench.write_wave(tmp_path)
    write_probe(tmp_path)
    (tmp_path / "converter_dout.vcd").unlink()
    done, figures = run(tmp_path)
    assert done.returncode != 0 and figures == {}
    assert "converter_dout.vcd" in done.stderr


def test_missing_sample_fails(tmp_path, sine_input):
    ramp_bench.write_wave(tmp_path, drop_p1e_fall=40)
    write_probe(tmp_path)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and figures == {}


# SIGNAL BIN
@pytest.mark.parametrize("large, small", [(63, 5), (5, 63)])
def test_largest_tone_is_the_signal(large, small):
    index = np.arange(128)
    record = np.sin(2 * np.pi * large * index / 128) + 0.5 * np.sin(2 * np.pi * small * index / 128) + 3
    assert measure.signal_bin(record) == large


@pytest.mark.parametrize("record", [np.full(128, 0.2), np.ones(8), np.array([0.0, math.nan] * 64)])
def test_record_with_no_tone_fails(record):
    with pytest.raises(measure.MeasureError):
        measure.signal_bin(record)


@pytest.mark.parametrize("name, value", [("--conversions", "0"), ("--period-ns", "-40"), ("--bits", "7")])
def test_garbled_record_is_refused(name, value):
    args = list(ARGS)
    args[args.index(name) + 1] = value
    done = subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "error" in done.stderr

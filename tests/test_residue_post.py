import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "residue_post.py"

PERIOD = 40e-9
START = 100e-9
VREF = 0.5
VDD = 1.2
INPUTS = [-0.5, 0.5, -0.3, 0.3, -0.126, 0.126, -0.124, 0.124, 0.02, -0.02]
ARGS = ["--start-ns", "100", "--conversions", str(len(INPUTS)), "--period-ns", "40", "--vref", "0.5"]
COLUMNS = ["time", "r1n", "v(r1p)", "d1l", "d1h", "read", "sample", "vinn", "vinp", "vdd", "vrefn", "vrefp"]


def decision(vin):
    return (vin > 0.125, vin > -0.125)


def residue(vin):
    high, low = decision(vin)
    k = 1 if high else (0 if low else -1)
    return 2 * vin - k * VREF


def write_wave(folder, errors=None, swap_k=False, drop_read=None, columns=COLUMNS):
    """Stage 1 sampling INPUTS[n] at the fall of its phase and holding its residue, off by
    errors[n], until the fall of the read phase half a period later."""
    errors = errors or {}
    time = np.arange(0, START + (len(INPUTS) + 1) * PERIOD, 0.1e-9)
    index = np.clip(((time - START) // PERIOD).astype(int), 0, len(INPUTS) - 1)
    phase = (time - START) % PERIOD
    vin = np.array(INPUTS)[index]
    sample = np.where(phase < 20e-9, VDD, 0.0)
    read = np.where((phase >= 20e-9) & (phase < 38e-9), VDD, 0.0)
    if drop_read is not None:
        read = np.where((index == drop_read) & (time < START + len(INPUTS) * PERIOD), 0.0, read)
    out = np.array([residue(v) + errors.get(n, 0.0) for n, v in enumerate(INPUTS)])[index]
    high = np.array([decision(v)[0] for v in INPUTS])[index]
    low = np.array([decision(v)[1] for v in INPUTS])[index]
    if swap_k:
        high, low = ~low, ~high
    values = {
        "time": time, "vinp": 0.6 + vin / 2, "vinn": 0.6 - vin / 2, "sample": sample, "read": read,
        "r1p": 0.6 + out / 2, "r1n": 0.6 - out / 2, "d1h": high * VDD, "d1l": low * VDD,
        "vdd": np.full_like(time, VDD), "vrefp": np.full_like(time, 0.849), "vrefn": np.full_like(time, 0.351),
    }
    names = [name[2:-1] if name.startswith("v(") else name for name in columns]
    table = np.column_stack([values[name] for name in names])
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    (folder / "residue_wave.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *ARGS], env=environment, capture_output=True, text=True)


def figures(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_ideal_stage(tmp_path):
    write_wave(tmp_path)
    found = figures(tmp_path)
    assert found["max_error_mv"] == pytest.approx(0, abs=1e-3)
    assert found["vref_v"] == pytest.approx(0.498, abs=1e-5)


@pytest.mark.parametrize("where", [0, len(INPUTS) - 1])
def test_worst_error_found_first_or_last(tmp_path, where):
    other = len(INPUTS) - 1 - where
    write_wave(tmp_path, errors={where: -0.004, other: 0.0015})
    assert figures(tmp_path)["max_error_mv"] == pytest.approx(4.0, abs=1e-3)


def test_error_at_zero_keeps_its_sign(tmp_path):
    write_wave(tmp_path, errors={8: -0.0025})
    assert figures(tmp_path)["zero_error_mv"] == pytest.approx(-2.5, abs=1e-3)


def test_swapped_decision_is_caught(tmp_path):
    write_wave(tmp_path, swap_k=True)
    assert figures(tmp_path)["max_error_mv"] == pytest.approx(1000, abs=1)


def test_missing_read_fails(tmp_path):
    write_wave(tmp_path, drop_read=len(INPUTS) - 1)
    result = run(tmp_path)
    assert result.returncode != 0 and "read" in result.stderr
    assert " = " not in result.stdout


def test_missing_column_fails(tmp_path):
    write_wave(tmp_path, columns=[name for name in COLUMNS if name != "d1h"])
    result = run(tmp_path)
    assert result.returncode != 0 and "d1h" in result.stderr


def test_garbled_line_fails(tmp_path):
    write_wave(tmp_path)
    path = tmp_path / "residue_wave.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0 and ":41:" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_codes.sp"

VDDD = 1.2
PERIOD = 40e-9
LATENCY = 3
RESET_RELEASE = 90e-9
FIRST_SAMPLE = 80.1e-9
CODES = [0, 32, 63, 25, 37, 21]
OUTPUTS = ["dout0", "dout1", "dout2", "dout3", "dout4", "dout5", "dvalid"]


def flatten(path):
    """The deck with $ROOT filled in and its includes read in, as signoff prepares it."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        lines += flatten(Path(match[1])).splitlines() if match else [line]
    return "\n".join(lines) + "\n"


def link_cosim_files(text, folder):
    """ngspice lowers the case of sim_args, so each file is reached through a link in the run folder."""
    count = 0

    def link(match):
        nonlocal count
        place = folder / f"cosim{count}.vvp"
        count += 1
        place.symlink_to(match[2])
        return f"{match[1]}./{place.name}"

    return re.sub(r'(sim_args\s*=\s*\[\s*")([^"]+)', link, text)


def falls(time, signal, level):
    above = signal >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index] - level, signal[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def rises(time, signal, level):
    return falls(time, -signal, -level)


@pytest.fixture(scope="module")
def wave(tmp_path_factory):
    subprocess.run(["make", "rtl"], cwd=ROOT, check=True, capture_output=True)
    assert (ROOT / "build" / "rtl" / "eldra_correction_cosim.vvp").is_file()

    folder = tmp_path_factory.mktemp("cosim")
    deck = folder / DECK.name
    deck.write_text(link_cosim_files(flatten(DECK), folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not [line for line in log.splitlines() if re.search(r"(?i)\b(error|warning)\b", line)], log

    lines = (folder / "cosim_wave.txt").read_text().split("\n")
    names = lines[0].split()
    data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    return {name: data[:, place] for place, name in enumerate(names)}


def level_at(wave, name, instant):
    return float(np.interp(instant, wave["time"], wave[name]))


def reads(wave):
    """The CLKD fall nearest to t_s + 3T of each sample."""
    clock_falls = falls(wave["time"], wave["clkd"], VDDD / 2)
    targets = FIRST_SAMPLE + (np.arange(len(CODES)) + LATENCY) * PERIOD
    nearest = clock_falls[np.abs(clock_falls[None, :] - targets[:, None]).argmin(axis=1)]
    assert np.all(np.abs(nearest - targets) < 1e-9)
    return nearest


def test_codes(wave):
    found = []
    for instant in reads(wave):
        bits = [level_at(wave, f"dout{bit}", instant) > VDDD / 2 for bit in range(6)]
        found.append(sum(bit << place for place, bit in enumerate(bits)))
    assert found == CODES


def test_levels_are_logic(wave):
    for instant in reads(wave):
        for name in OUTPUTS:
            level = level_at(wave, name, instant)
            assert min(abs(level), abs(level - VDDD)) < 0.01, (name, instant, level)


def test_dvalid(wave):
    for instant in reads(wave):
        assert level_at(wave, "dvalid", instant) > VDDD / 2
    first_read = reads(wave)[0]
    for earlier in (1, 2):
        assert level_at(wave, "dvalid", first_read - earlier * PERIOD) < VDDD / 2

    # The third CLKD rise after reset release registers the first whole sample.
    clock_rises = rises(wave["time"], wave["clkd"], VDDD / 2)
    third = clock_rises[clock_rises > RESET_RELEASE][2]
    valid_rises = rises(wave["time"], wave["dvalid"], VDDD / 2)
    assert len(valid_rises) == 1
    assert third < valid_rises[0] < third + 1e-9


def test_reset(wave):
    during = wave["time"] < RESET_RELEASE
    clock_edges = rises(wave["time"], wave["clkd"], VDDD / 2)
    assert np.count_nonzero(clock_edges < RESET_RELEASE) >= 2
    for name in OUTPUTS:
        assert np.max(np.abs(wave[name][during])) < 0.01, name

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_codes.sp"

sys.path.insert(0, str(ROOT / "benches"))
from waves import read_vcd, state_at  # noqa: E402

VDDD = 1.2
PERIOD = 40e-9
LATENCY = 3
RESET_RELEASE = 90e-9
FIRST_SAMPLE = 80.1e-9
CODES = [0, 32, 63, 25, 37, 21]
OUTPUTS = ["dout0", "dout1", "dout2", "dout3", "dout4", "dout5", "dvalid"]
OUTPUT_DELAY = 4e-9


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
    wave = {name: data[:, place] for place, name in enumerate(names)}
    wave["events"] = read_vcd(folder / "cosim_out.vcd", ["xcorrection.clkd_d", *OUTPUTS])
    return wave


def state(wave, name, instant):
    return str(state_at(wave["events"][name], [instant])[0])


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
        found.append(sum(int(state(wave, f"dout{bit}", instant)) << bit for bit in range(6)))
    assert found == CODES


def test_outputs_are_known(wave):
    for instant in reads(wave):
        for name in OUTPUTS:
            assert state(wave, name, instant) in ("0", "1"), (name, instant)


def test_events_cover_the_run(wave):
    clock_changes = wave["events"]["xcorrection.clkd_d"][0]
    assert clock_changes[-1] > reads(wave)[-1]


def test_dvalid(wave):
    for instant in reads(wave):
        assert state(wave, "dvalid", instant) == "1"
    first_read = reads(wave)[0]
    for earlier in (1, 2):
        assert state(wave, "dvalid", first_read - earlier * PERIOD) == "0"

    # The third CLKD rise after reset release registers the first whole sample.
    clock_rises = rises(wave["time"], wave["clkd"], VDDD / 2)
    third = clock_rises[clock_rises > RESET_RELEASE][2]
    times, states = wave["events"]["dvalid"]
    valid_rises = times[1:][(states[:-1] != "1") & (states[1:] == "1")]
    assert len(valid_rises) == 1
    # Icarus runs on a 1 ns tick, so the change may come up to a tick either side.
    assert third + OUTPUT_DELAY - 1e-9 < valid_rises[0] < third + OUTPUT_DELAY + 2e-9


def test_reset(wave):
    clock_edges = rises(wave["time"], wave["clkd"], VDDD / 2)
    assert np.count_nonzero(clock_edges < RESET_RELEASE) >= 2
    for name in OUTPUTS:
        times, states = wave["events"][name]
        assert np.all(states[times < RESET_RELEASE] == "0"), name

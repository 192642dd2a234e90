import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import extract  # noqa: E402
import simulate  # noqa: E402

# The ideal timing puts the reference switch 0.5 ns after PHI2 rises and the read 0.3 ns after
# it falls, with PHI2 high for 18.3 ns: an 18.1 ns window.
WINDOW = 18.1e-9
LEVELS = [-0.5, 0.4, -0.3, 0.2, -0.1, 0.05, 0.3, -0.45]


def ideal_residue(levels, vref=0.5):
    levels = np.array(levels)
    k = np.where(levels > vref / 4, 1, np.where(levels > -vref / 4, 0, -1))
    return 2 * levels - k * vref


@pytest.mark.parametrize("slew_rate, wn, zeta", [(3e7, 4e8, 0.6), (1e8, 3e8, 1.0), (5e7, 6e8, 2.0)])
def test_python_settling_equals_the_stage_model(tmp_path, slew_rate, wn, zeta):
    wt = wn / (2 * zeta)
    parameters = simulate.IDEAL | {"slew_rate": slew_rate, "settle_wn": wn, "settle_zeta": zeta,
                                   "loop_wt": wt}
    _, _, residue = simulate.residues(tmp_path, parameters, LEVELS, "compare")
    expected = [float(extract.settle(0.0, target, WINDOW, slew_rate, wt, wn, zeta))
                for target in ideal_residue(LEVELS)]
    assert residue == pytest.approx(expected, abs=1e-6)
    assert np.max(np.abs(residue - ideal_residue(LEVELS))) > 1e-4


def test_tail_term_of_the_stage_model(tmp_path):
    parameters = simulate.IDEAL | {"tail_gain": 0.1, "tail_tau": WINDOW}
    _, _, residue = simulate.residues(tmp_path, parameters, LEVELS, "tail")
    assert residue == pytest.approx(ideal_residue(LEVELS) * (1 - 0.1 * np.exp(-1)), abs=1e-6)


def test_slewing_reaches_the_linear_region_with_the_slew_rate_as_slope():
    # The linear region starts 0.5 V from the target, so a 1 V step slews for 5 ns
    slew_rate, wt, wn, zeta = 1e8, 2e8, 4e8, 1.0
    t = np.linspace(0, 40e-9, 4001)
    v = extract.settle(0.0, 1.0, t, slew_rate, wt, wn, zeta)
    slope = np.diff(v) / np.diff(t)
    assert slope.max() == pytest.approx(slew_rate, rel=1e-3)
    assert v[500] == pytest.approx(0.5, abs=1e-6)
    assert v[0] == 0.0
    assert v[-1] == pytest.approx(1.0, abs=1e-3)
    falling = extract.settle(0.0, -1.0, t, slew_rate, wt, wn, zeta)
    assert falling == pytest.approx(-v, abs=1e-12)


def synthetic_steps(slew_rate, wt, wn, zeta, memory, gain, tau):
    previous, target, window, measured = [], [], [], []
    last = 0.0
    for vf, t in [(0.4, 17.8e-9), (-0.3, 17.7e-9), (0.2, 17.9e-9), (-0.5, 17.8e-9), (0.1, 17.8e-9),
                  (0.45, 17.6e-9), (-0.05, 17.8e-9), (-0.2, 17.7e-9)]:
        v0 = memory * last
        value = float(extract.settle(v0, vf, t, slew_rate, wt, wn, zeta)) - gain * (vf - v0) * np.exp(-t / tau)
        previous.append(last)
        target.append(vf)
        window.append(t)
        measured.append(value)
        last = value
    return list(zip(previous, target, window, measured))


def test_tail_fit_finds_a_known_tail():
    # A slow stage with a share of the last residue at the start and a tail of about 6 ns,
    # on the fit's own grid
    slew_rate, wt, wn, zeta = 4e7, 1.5e8, 3e8, 1.0
    tau = extract.TAIL_GRID[np.argmin(np.abs(extract.TAIL_GRID - 6e-9))]
    steps = synthetic_steps(slew_rate, wt, wn, zeta, memory=0.3, gain=0.05, tau=tau)
    fitted = extract.fit_tail(steps, slew_rate, 0.3, wt, wn, zeta)
    assert fitted["settle_fit_mv"] < 0.01
    assert fitted["tail_tau"] == tau
    assert fitted["tail_gain"] == pytest.approx(0.05, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_fit_keeps_the_sign_of_the_tail(sign):
    slew_rate, wt, wn, zeta = 1e8, 3e8, 6e8, 1.0
    tau = extract.TAIL_GRID[20]
    steps = synthetic_steps(slew_rate, wt, wn, zeta, memory=0.0, gain=sign * 0.01, tau=tau)
    fitted = extract.fit_tail(steps, slew_rate, 0.0, wt, wn, zeta)
    assert fitted["tail_gain"] == pytest.approx(sign * 0.01, rel=0.01)


def test_tail_fit_of_a_settled_stage_leaves_nothing():
    steps = synthetic_steps(1e8, 3e8, 6e8, 1.0, memory=0.0, gain=0.0, tau=1e-9)
    fitted = extract.fit_tail(steps, 1e8, 0.0, 3e8, 6e8, 1.0)
    assert fitted["settle_fit_mv"] < 1e-3
    assert abs(fitted["tail_gain"]) < 1e-6


def test_a_run_without_clock_edges_fails():
    time = np.linspace(0, 3e-6, 3001)
    flat = np.zeros_like(time)
    wave = {name: flat for name in extract.EXTRACTION_COLUMNS} | {"time": time, "vdd": flat + 1.2}
    with pytest.raises(extract.ExtractionError):
        extract.stage_figures(wave, 7, 120.0)


def test_first_conversion_starts_on_a_clock_period():
    assert extract.first_conversion_ns(40.0) == pytest.approx(600.0)
    assert extract.first_conversion_ns(120.0) == pytest.approx(600.0)
    assert extract.first_conversion_ns(70.0) == pytest.approx(630.0)


def test_every_reader_starts_at_the_sources_tstart():
    root = Path(__file__).resolve().parents[1]
    sources = (root / "benches" / "include" / "sources.inc").read_text()
    tstart = re.search(r"^\.param .*\btstart=([0-9.]+)u\b", sources, re.M)
    assert tstart, "sources.inc sets no tstart in microseconds"
    start_ns = float(tstart.group(1)) * 1e3
    assert extract.START_NS == pytest.approx(start_ns)
    config = (root / "signoff" / "eldra.toml").read_text()
    starts = re.findall(r"--(?:ramp-)?start-ns (\S+)", config)
    assert len(starts) == 5
    assert all(float(value) == pytest.approx(start_ns) for value in starts)
    ramp = (root / "benches" / "include" / "converter_ramp.inc").read_text()
    assert re.search(r"^\.param conversions=128 tramp0=\{tstart\} ", ramp, re.M)
    assert re.search(r"^\.csparam record_start=\{tramp0\}$", ramp, re.M)
    sine = (root / "benches" / "include" / "converter_sine.inc").read_text()
    assert re.search(r"^\.csparam record_start=\{tstart\}$", sine, re.M)
    run = (root / "benches" / "include" / "converter_run.inc").read_text()
    assert len(re.findall(r"\bfrom=\$&record_start to=\$&record_end\b", run)) == 3
    assert not re.search(r"\bfrom=[0-9]", run)


@pytest.mark.parametrize("fast, period_ns", [(False, 40.0), (True, 25.0)])
def test_stage_runs_take_the_mode_and_period(fast, period_ns):
    text = extract.stage_deck("header.spice", "core.spice", LEVELS, period_ns, 1.5, fast)
    assert f".param period={period_ns:g}n nonoverlap=1.5n fast={int(fast)}\n" in text
    assert "fast=0\n" not in text if fast else "fast=1\n" not in text
    assert "XBIAS ib1 ib2 ib3 ib4 vcmi fast vdd 0 bias" in text


@pytest.mark.parametrize("fast, level", [(False, "lo"), (True, "hi")])
def test_characterisation_decks_put_fast_at_the_mode(fast, level):
    from model import noise
    assert extract.core_loop.mode_level(fast) == level
    deck = extract.DC_DECK.format(header="h", netlist="n", includes="", low=0, high=1, step=0.1,
                                  wave="w", mode=extract.core_loop.mode_level(fast))
    assert f"XBIAS ib1 vdd vdd vdd vcmi {level} vdd 0 bias" in deck
    assert f"XBIAS ib1 vdd vdd vdd vcmi {level} vdd 0 bias" in noise.supplies(fast)
    assert " MODE " not in noise.supplies(fast)


# TRACKING
EXTRACTED_CORE = """.subckt mdac_core VIP VIN OUTP OUTN VREFP VREFN VCMI VCMO IB SE S S_B A A_B SP SP_B SN SN_B SZ SZ_B RSTA VDD VSS
X1 xnet_b1p S VIP VSS sg13_lv_nmos w=16u l=0.3u
X2 xp xnet_b1p cap_cmim l=11.5u w=11.5u
X3 xota_fp xp xota_tail VSS sg13_lv_nmos w=8u l=0.5u
X4 xota_fn xn xota_tail VSS sg13_lv_nmos w=8u l=0.5u
X5 xota_x xota_vc VSS VSS sg13_lv_nmos w=8u l=0.5u
X6 xota_y xota_vc VSS VSS sg13_lv_nmos w=8u l=0.5u
.ends
"""
SCHEMATIC_CORE = """.subckt mdac_core VIP VIN OUTP OUTN VREFP VREFN VCMI VCMO IB SE S S_B A A_B SP SP_B SN SN_B SZ SZ_B RSTA VDD VSS
XNET VIP VIN XP XN OUTP OUTN VREFP VREFN VCMI SE S S_B A A_B SP SP_B SN SN_B SZ SZ_B VDD VSS mdac_network
XOTA XN XP OUTP OUTN VCMO IB S S_B A A_B RSTA VDD VSS ota
.ends
.subckt ota INN INP OUTP OUTN VCMO IB S S_B A A_B RSTA VDD VSS
X1 d INP t VSS sg13_lv_nmos w=8u l=0.5u
X2 e VC VSS VSS sg13_lv_nmos w=8u l=0.5u
X3 f VC VSS VSS sg13_lv_nmos w=8u l=0.5u
.ends
"""


def fake_tracking(monkeypatch, tmp_path, core, delays, gain=1.0):
    decks = []

    def run(folder, name, text):
        decks.append(text)
        levels = extract.track_levels()
        lines = [f"track {level:.6g} {delay:.6e} {gain:.6f}" for level, delay in zip(levels, delays)]
        return "\n".join(lines) + "\n", 1.0

    monkeypatch.setattr(extract, "run_ngspice", run)
    netlist = tmp_path / "core.spice"
    netlist.write_text(core)
    return decks, lambda: extract.tracking("header.spice", netlist, tmp_path / "run")


@pytest.mark.parametrize("core, plate", [(EXTRACTED_CORE, "xcore.xnet_b1p"), (SCHEMATIC_CORE, "xcore.xnet.b1p")])
def test_tracking_reads_a_delay_a_level(monkeypatch, tmp_path, core, plate):
    levels = extract.track_levels()
    delays = 0.47e-9 - 0.46e-9 * np.abs(levels)
    decks, tracking = fake_tracking(monkeypatch, tmp_path, core, delays)
    result = tracking()
    assert f"v({plate})" in decks[0]
    assert result["track_points"] == len(levels) and levels[0] == pytest.approx(-0.5)
    assert result["track_delay_0"] == pytest.approx(0.24e-9)
    assert result[f"track_delay_{len(levels) // 2}"] == pytest.approx(0.47e-9)
    assert result["spread_ps"] == pytest.approx(230.0)


@pytest.mark.parametrize("delays, gain", [([0.3e-9] * 20, 1.0), ([-0.1e-9] * 21, 1.0), ([0.3e-9] * 21, 0.5)])
def test_tracking_with_a_missing_or_unphysical_delay_fails(monkeypatch, tmp_path, delays, gain):
    _, tracking = fake_tracking(monkeypatch, tmp_path, EXTRACTED_CORE, delays, gain)
    with pytest.raises(extract.ExtractionError):
        tracking()

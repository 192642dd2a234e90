import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import measure  # noqa: E402
import simulate  # noqa: E402

LEVELS = [-0.5, 0.4, -0.3, 0.2, -0.1, 0.05, 0.3, -0.45]


def ideal_residue(levels, vref=0.5):
    levels = np.array(levels)
    k = np.where(levels > vref / 4, 1, np.where(levels > -vref / 4, 0, -1))
    return k, 2 * levels - k * vref


# CONVERTER
def test_ideal_stages_give_the_quantisation_limit(tmp_path):
    codes_file, seconds = simulate.converter(tmp_path, simulate.IDEAL, "sine", "sine", 4096,
                                             0.5 * 10 ** (-0.5 / 20), 2029)
    codes = measure.read_codes(codes_file, 6)
    assert len(codes) == 4096
    assert measure.spectrum(codes, 2029)["sndr_db"] == pytest.approx(37.4, abs=0.3)
    assert seconds > 0


def test_ideal_ramp_gives_every_code_once_per_lsb(tmp_path):
    codes_file, _ = simulate.converter(tmp_path, simulate.IDEAL, "ramp", "ramp", 2048, 0.52)
    result = measure.code_density(measure.read_codes(codes_file, 6), 6)
    assert result["dnl_lsb"] < 0.05
    assert result["inl_lsb"] < 0.05


def test_ideal_stages_lose_nothing_on_a_short_sine(tmp_path):
    result = simulate.sine_loss(tmp_path, simulate.IDEAL, "short", 128, 0.47202, 63)
    assert result["loss_db"] == pytest.approx(0.0, abs=1e-6)
    assert 33 < result["sndr_db"] < 41


def tracking_table(delays, step):
    return {"track_points": len(delays), "track_step": step,
            **{f"track_delay_{index}": delay for index, delay in enumerate(delays)}}


# A 128-point record's ideal SNDR moves by up to 0.5 dB with the phase of its samples, which a
# constant delay shifts, so these records are 1024 points long (12.5 and 1.0 MHz).
def test_tracking_delay_that_peaks_at_zero_is_a_loss_near_nyquist(tmp_path):
    # 0.5 ns at zero falling to 0.2 ns at +-0.5 V: 0.3 ns of spread at up to 36 mV/ns
    levels = np.linspace(-0.5, 0.5, 21)
    parameters = simulate.IDEAL | tracking_table(0.5e-9 - 0.6e-9 * np.abs(levels), 0.05)
    near = simulate.sine_loss(tmp_path, parameters, "near", 1024, 0.47202, 511)["loss_db"]
    low = simulate.sine_loss(tmp_path, parameters, "low", 1024, 0.47202, 41)["loss_db"]
    assert 0.5 < near < 1.0
    assert abs(low) < 0.05


def test_constant_tracking_delay_is_no_loss(tmp_path):
    parameters = simulate.IDEAL | tracking_table([1e-9] * 3, 0.5)
    loss = simulate.sine_loss(tmp_path, parameters, "late", 1024, 0.47202, 511)["loss_db"]
    assert loss == pytest.approx(0, abs=0.1)


def test_aligned_quantiser_takes_the_delay_out_of_a_short_record(tmp_path):
    parameters = simulate.IDEAL | tracking_table([1e-9] * 3, 0.5)
    result = simulate.sine_loss(tmp_path, parameters, "late", 128, 0.47202, 63)
    assert result["delay_s"] == pytest.approx(1e-9, rel=1e-3)
    assert result["aligned_loss_db"] == pytest.approx(0, abs=1e-3)
    assert abs(result["loss_db"]) > 0.05


def test_short_tracking_table_stops_the_model(tmp_path):
    parameters = simulate.IDEAL | tracking_table([0.0, 0.0, 0.0], 0.5)
    del parameters["track_delay_2"]
    with pytest.raises(simulate.ModelError):
        simulate.converter(tmp_path, parameters, "sine", "sine", 64, 0.4, 29)


def test_missing_parameter_stops_the_model(tmp_path):
    parameters = dict(simulate.IDEAL)
    del parameters["cx"]
    with pytest.raises(simulate.ModelError):
        simulate.converter(tmp_path, parameters, "sine", "sine", 64, 0.4, 29)


# STAGE
def test_ideal_stage_gives_two_vin_less_k_vref(tmp_path):
    vin, k, residue = simulate.residues(tmp_path, simulate.IDEAL, LEVELS, "ideal")
    expected_k, expected = ideal_residue(LEVELS)
    assert vin == pytest.approx(LEVELS, abs=1e-9)
    assert k.tolist() == expected_k.tolist()
    assert residue == pytest.approx(expected, abs=1e-6)


def test_finite_gain_and_top_plate_capacitance(tmp_path):
    # vout = (2 vin - K vref) / (1 + (C1 + C2 + Cx) / (A C2)), here A = 100 and Cx = C2
    parameters = simulate.IDEAL | {"ota_p1": -100.0, "cx": 1.0}
    _, _, residue = simulate.residues(tmp_path, parameters, LEVELS, "gain")
    _, expected = ideal_residue(LEVELS)
    assert residue == pytest.approx(expected / 1.03, abs=1e-6)


def test_capacitor_ratio_sets_the_gain_and_reference_step(tmp_path):
    # C1 = 1.1 C2: vout = 2.1 vin - 1.1 K vref
    parameters = simulate.IDEAL | {"s1_c1": 1.1}
    _, k, residue = simulate.residues(tmp_path, parameters, LEVELS, "ratio")
    assert residue == pytest.approx(2.1 * np.array(LEVELS) - 1.1 * k * 0.5, abs=1e-6)


def test_slewing_stage_falls_short_by_its_slew_rate(tmp_path):
    # 10 V/us over the window from the reference switch (PHI2 rise + 0.5 ns) to the fall of
    # P2E (PHI2 fall + 0.3 ns): 18.3 - 0.5 + 0.3 = 18.1 ns, so at most 0.181 V is reached
    parameters = simulate.IDEAL | {"slew_rate": 1e7}
    _, _, residue = simulate.residues(tmp_path, parameters, LEVELS, "slew")
    _, expected = ideal_residue(LEVELS)
    reached = np.sign(expected) * np.minimum(np.abs(expected), 0.181)
    assert residue == pytest.approx(reached, abs=1e-4)


def test_linear_settling_follows_its_time_constant(tmp_path):
    # Overdamped far apart: one pole at wn / (2 zeta) governs, error exp(-t wn / (2 zeta))
    wn, zeta = 1e9, 5.0
    parameters = simulate.IDEAL | {"settle_wn": wn, "settle_zeta": zeta, "loop_wt": 1e13}
    _, _, residue = simulate.residues(tmp_path, parameters, LEVELS, "settle")
    _, expected = ideal_residue(LEVELS)
    slow = -wn * (zeta - np.sqrt(zeta ** 2 - 1))
    fast = -wn * (zeta + np.sqrt(zeta ** 2 - 1))
    t = 18.1e-9
    remaining = (fast * np.exp(slow * t) - slow * np.exp(fast * t)) / (fast - slow)
    assert residue == pytest.approx(expected * (1 - remaining), abs=1e-6)
    assert abs(remaining) > 0.01


def test_start_state_carries_a_share_of_the_last_residue(tmp_path):
    # Half the last residue remains at the start, and the settling removes 1 - exp(-1) of the step
    wn = 1 / 18.1e-9
    parameters = simulate.IDEAL | {"memory": 0.5, "settle_wn": wn, "settle_zeta": 1.0, "loop_wt": 1e13}
    _, _, residue = simulate.residues(tmp_path, parameters, LEVELS, "memory")
    _, expected = ideal_residue(LEVELS)
    remaining = np.exp(-1) * 2  # critically damped, (1 + wn t) exp(-wn t) at wn t = 1
    for index in range(1, len(LEVELS)):
        start = 0.5 * residue[index - 1]
        assert residue[index] == pytest.approx(expected[index] + (start - expected[index]) * remaining,
                                               abs=1e-6)


def test_held_decisions_replace_the_comparators(tmp_path):
    # +0.2 V with K held at 0 gives 0.4 V, and -0.2 V with K held at +1 gives -0.9 V
    levels = [0.2, -0.2, 0.4]
    _, k, residue = simulate.residues(tmp_path, simulate.IDEAL, levels, "held", decisions=[0, 1, 1])
    assert k.tolist() == [0, 1, 1]
    assert residue == pytest.approx([0.4, -0.9, 0.3], abs=1e-6)


def test_residue_testbench_compiles_once_a_folder(tmp_path, monkeypatch):
    calls = []
    compile_run = simulate.subprocess.run

    def counting_run(command, **options):
        calls.append(command[0])
        return compile_run(command, **options)

    monkeypatch.setattr(simulate.subprocess, "run", counting_run)
    first = simulate.residues(tmp_path, simulate.IDEAL, LEVELS, "first")
    second = simulate.residues(tmp_path, simulate.IDEAL, LEVELS[::-1], "second")
    other = simulate.residues(tmp_path / "other", simulate.IDEAL, LEVELS, "other")
    assert calls.count("iverilog") == 2
    assert calls.count("vvp") == 3
    assert np.allclose(first[2], other[2])
    assert np.allclose(second[2], first[2][::-1])

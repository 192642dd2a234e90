import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import noise  # noqa: E402
from model.noise import NoiseError  # noqa: E402

CASES = Path(__file__).parent / "cases"
KT = noise.BOLTZMANN * 300.15


def thermal(conductance):
    return 4 * KT * conductance


# STATE SPACE KNOWN ANSWERS

@pytest.mark.parametrize("resistance", [50.0, 500.0, 5e4])
def test_rc_gives_ktc_for_any_resistance(resistance):
    capacitance = 200e-15
    sources = {"r": (np.array([1.0]), thermal(1 / resistance))}
    result = noise.variances([[1 / resistance]], [[capacitance]], sources, np.array([1.0]))
    assert result["r"] == pytest.approx(KT / capacitance, rel=1e-9)


def test_rc_ladder_holds_equipartition_on_each_cap():
    r1, r2, c1, c2 = 300.0, 2e3, 400e-15, 150e-15
    conductance = np.array([[1 / r1 + 1 / r2, -1 / r2], [-1 / r2, 1 / r2]])
    capacitance = np.diag([c1, c2])
    sources = {"r1": (noise.injection(2, 0), thermal(1 / r1)),
               "r2": (noise.injection(2, 1, 0), thermal(1 / r2))}
    for node, cap in ((0, c1), (1, c2)):
        output = np.eye(2)[node]
        total = sum(noise.variances(conductance, capacitance, sources, output).values())
        assert total == pytest.approx(KT / cap, rel=1e-9)


def test_unity_follower_noise_bandwidth():
    # C dv/dt = -gm v + i: variance S/(4 gm C), which catches a lost or doubled factor of two
    gm, cap, density = 1e-3, 1e-12, 1e-22
    result = noise.variances([[gm]], [[cap]], {"ota": (np.array([1.0]), density)}, np.array([1.0]))
    assert result["ota"] == pytest.approx(density / (4 * gm * cap), rel=1e-9)
    assert result["ota"] != pytest.approx(density / (2 * gm * cap), rel=0.1)


def test_two_pole_amplifier_against_frequency_integral():
    # Two cascaded single poles driven at the first node, checked against a direct integral
    g1, c1, gm, g2, c2 = 1e-3, 1e-12, 2e-3, 4e-3, 2e-12
    conductance = np.array([[g1, 0.0], [gm, g2]])
    capacitance = np.diag([c1, c2])
    density = 3e-23
    result = noise.variances(conductance, capacitance, {"i": (noise.injection(2, 0), density)},
                             np.array([0.0, 1.0]))["i"]
    p1, p2 = g1 / c1, g2 / c2
    # |H|^2 = (gm/(g1 g2))^2 / ((1 + (w/p1)^2)(1 + (w/p2)^2)); its integral over f is p1 p2 / (4 (p1 + p2))
    closed = density * (gm / (g1 * g2)) ** 2 * p1 * p2 / (4 * (p1 + p2))
    assert result == pytest.approx(closed, rel=1e-7)


def test_port_model_recovers_conductance_and_capacitance():
    frequency = 10e6
    conductance = np.array([[2e-3, -1e-3], [-1e-3, 1e-3]])
    capacitance = np.array([[3e-13, -2e-13], [-2e-13, 5e-13]])
    impedance = np.linalg.inv(conductance + 2j * math.pi * frequency * capacitance)
    found_g, found_c = noise.port_model(impedance, frequency)
    assert np.allclose(found_g, conductance, rtol=1e-9, atol=1e-15)
    assert np.allclose(found_c, capacitance, rtol=1e-9, atol=1e-24)


def test_source_density_inverts_the_port_transfer():
    impedance = np.array([[100 + 20j, 30 - 5j], [30 - 5j, 80 + 1j]])
    density = 2e-22
    voltage = math.sqrt(density) * abs(impedance[0, 0] - impedance[0, 1])
    assert noise.source_density(voltage, impedance, 0, 1) == pytest.approx(density, rel=1e-12)


def test_floating_top_plate_holds_no_noise_of_its_own():
    # A top plate between two caps, with no DC path: after the leak its charge takes nothing
    frequency = 10e6
    conductance = np.array([[0.0, 0.0], [0.0, 1e-3]])
    capacitance = np.array([[4e-13, -2e-13], [-2e-13, 5e-13]])
    fixed, floating = noise.ground_floating(conductance, capacitance, frequency)
    assert floating == [0]
    sources = {"r": (noise.injection(2, 1), thermal(1e-3))}
    charge = noise.variances(fixed, capacitance, sources, capacitance[0, :])["r"]
    assert charge < 1e-6 * KT * 4e-13


def test_unstable_model_fails():
    with pytest.raises(NoiseError):
        noise.variances([[-1e-3]], [[1e-12]], {"s": (np.array([1.0]), 1e-22)}, np.array([1.0]))


@pytest.mark.parametrize("density", [float("nan"), float("inf"), -1e-22])
def test_bad_density_fails(density):
    with pytest.raises(NoiseError):
        noise.variances([[1e-3]], [[1e-12]], {"s": (np.array([1.0]), density)}, np.array([1.0]))


def test_non_finite_impedance_fails():
    with pytest.raises(NoiseError):
        noise.port_model([[complex(float("nan"), 0)]], 1e6)


# PIPELINE AND RANKING

def test_pipeline_divides_later_stages_by_the_gain():
    figures = noise.pipeline(sampling=1.0, amplification=2.0, next_sampling=3.0, gain=2.0, stages=4)
    assert figures["stage2"] == pytest.approx(5.0 / 4)
    assert figures["stage3"] == pytest.approx(5.0 / 16)
    assert figures["stage4"] == pytest.approx(5.0 / 64)
    assert figures["total"] == pytest.approx(3.0 + 5.0 * (1 / 4 + 1 / 16 + 1 / 64))


@pytest.mark.parametrize("contributions, expected", [
    ({"first": 3.0, "second": 1.0}, "first"),
    ({"first": 1.0, "second": 3.0}, "second"),
])
def test_largest_in_both_orders(contributions, expected):
    assert noise.largest(contributions) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(NoiseError):
        noise.largest({})


# NGSPICE OUTPUT

def test_device_densities_from_a_raw_file():
    devices = noise.device_densities(noise.read_raw(CASES / "noise_good.txt"))
    assert devices == {"xcore.x30": pytest.approx(3e-9), "rcip": pytest.approx(4e-9)}


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_truncated.txt", "noise_wrong_total.txt",
                                  "noise_nan.txt", "missing.txt"])
def test_bad_noise_output_fails(name):
    with pytest.raises(NoiseError):
        noise.device_densities(noise.read_raw(CASES / name))


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("script", ['echo "Error: no such vector"\nexit 0\n', "exit 1\n",
                                    'echo "simulation(s) aborted" >&2\nexit 0\n'])
def test_ngspice_failure_is_fatal(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", str(tmp_path) + os.pathsep + os.environ["PATH"])
    with pytest.raises(NoiseError):
        noise.run_deck(tmp_path, "deck", "title\n.end\n")


def test_missing_printed_impedance_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, 'echo "zr_b_b = 1.0"\nexit 0\n')
    monkeypatch.setenv("PATH", str(tmp_path) + os.pathsep + os.environ["PATH"])
    with pytest.raises(NoiseError):
        noise.measure(tmp_path, "deck", "", [("b", "b", None)], [], 1e6)

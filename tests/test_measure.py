import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import measure  # noqa: E402

LENGTH = 4096
BIN = 2029
INDEX = np.arange(LENGTH)


def tone(amplitude, frequency_bin, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency_bin * INDEX / LENGTH + phase)


# SPECTRUM
def test_ideal_six_bit_quantiser_gives_its_textbook_sndr():
    # 6.02 * 6 + 1.76 - 0.5 = 37.4 dB; a coherent 4096-point record reads 37.2 dB
    amplitude = 0.5 * 10 ** (-0.5 / 20)
    codes = np.clip(np.floor(tone(amplitude, BIN, 0.3) * 64 + 32), 0, 63)
    result = measure.spectrum(codes, BIN)
    assert result["sndr_db"] == pytest.approx(37.4, abs=0.3)
    assert result["sfdr_db"] > result["sndr_db"]


def test_one_spur_sets_both_figures():
    # A spur at a hundredth of the amplitude is 40 dB down in power, not 20
    record = tone(1.0, BIN) + tone(0.01, 100)
    result = measure.spectrum(record, BIN)
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["spur_bin"] == 100


@pytest.mark.parametrize("small, large", [(100, 300), (300, 100)])
def test_largest_spur_is_picked_in_either_order(small, large):
    record = tone(1.0, BIN) + tone(0.01, small) + tone(0.02, large)
    result = measure.spectrum(record, BIN)
    assert result["spur_bin"] == large
    assert result["sfdr_db"] == pytest.approx(20 * math.log10(50), abs=0.01)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(1 / (0.01 ** 2 + 0.02 ** 2)), abs=0.01)


def test_dc_is_not_noise():
    record = tone(1.0, BIN) + tone(0.01, 100) + 5.0
    assert measure.spectrum(record, BIN)["sndr_db"] == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("signal_bin", [0, 2048, 2030, 5000])
def test_incoherent_or_out_of_band_bin_fails(signal_bin):
    with pytest.raises(measure.MeasureError):
        measure.spectrum(tone(1.0, BIN), signal_bin)


def test_short_or_silent_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.spectrum(tone(1.0, 3)[:15], 3)
    with pytest.raises(measure.MeasureError):
        measure.spectrum(np.zeros(LENGTH), BIN)


# CODE DENSITY
def ramp_codes(widths):
    """Codes of a linear ramp through a converter whose inner codes have the given widths in LSB."""
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    levels = np.linspace(-2, edges[-1] + 2, 100000)
    return np.clip(np.searchsorted(edges, levels, side="right"), 0, len(widths) + 1)


def test_ideal_ramp_has_no_nonlinearity():
    result = measure.code_density(ramp_codes(np.ones(62)), 6)
    assert result["dnl_lsb"] < 0.01
    assert result["inl_lsb"] < 0.01


@pytest.mark.parametrize("wide_code", [5, 50])
def test_one_wide_code_in_either_half(wide_code):
    # Code k of 62 inner codes one and a half LSB wide: DNL +0.5 there, the others shrink
    widths = np.ones(62)
    widths[wide_code - 1] = 1.5
    widths *= 62 / widths.sum()
    result = measure.code_density(ramp_codes(widths), 6)
    assert result["dnl_lsb"] == pytest.approx(0.5 * 62 / 62.5, abs=0.01)
    assert np.argmax(np.abs(result["dnl"])) == wide_code - 1
    assert result["dnl"][wide_code - 1] > 0
    assert result["inl"][-1] == pytest.approx(0.0, abs=1e-9)


def test_too_few_samples_per_code_fails():
    codes = np.repeat(np.arange(64), 9)
    with pytest.raises(measure.MeasureError):
        measure.code_density(codes, 6)


@pytest.mark.parametrize("missing", [3, 60])
def test_missing_code_is_a_dnl_of_minus_one(missing):
    widths = np.ones(62)
    widths[missing - 2] += widths[missing - 1]
    widths[missing - 1] = 0
    result = measure.code_density(ramp_codes(widths), 6)
    assert result["missing_codes"] == 1
    assert result["dnl"][missing - 1] == pytest.approx(-1.0)
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=0.01)


# CODE FILES
def test_codes_are_read(tmp_path):
    path = tmp_path / "codes"
    path.write_text("0\n63\n17\n")
    assert measure.read_codes(path, 6).tolist() == [0, 63, 17]


@pytest.mark.parametrize("text", ["", "1\n\n2\n", "12\nx\n", "64\n", "-1\n", "3.5\n"])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "codes"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_codes(path, 6)


def test_missing_codes_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_codes(tmp_path / "absent", 6)

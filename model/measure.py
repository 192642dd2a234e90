import math

import numpy as np


class MeasureError(Exception):
    pass


def read_codes(path, bits):
    """Reads one output code a line; a missing file, a blank or an out-of-range code fails."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read codes: {error}")
    if lines and lines[-1] == "":
        lines.pop()
    codes = []
    for number, line in enumerate(lines, 1):
        try:
            code = int(line)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a code: {line!r}")
        if not 0 <= code < 2 ** bits:
            raise MeasureError(f"{path}:{number}: code {code} outside {bits} bits")
        codes.append(code)
    if not codes:
        raise MeasureError(f"{path} holds no codes")
    return np.array(codes)


# SPECTRUM
def spectrum(codes, signal_bin):
    """SNDR and SFDR of a coherent record with no window, in dB.

    The signal is its one bin; noise and distortion are every other bin up to Nyquist
    except DC; the largest of those is the spur."""
    samples = np.asarray(codes, dtype=float)
    length = len(samples)
    if length < 16 or length % 2:
        raise MeasureError(f"a record of {length} samples is too short or odd")
    if not 0 < signal_bin < length // 2 or math.gcd(signal_bin, length) != 1:
        raise MeasureError(f"bin {signal_bin} is not a coherent bin of {length} samples")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:length // 2] *= 2
    signal = power[signal_bin]
    if signal <= 0 or not np.all(np.isfinite(power)):
        raise MeasureError("the record has no signal")
    others = power.copy()
    others[0] = 0
    others[signal_bin] = 0
    noise = others.sum()
    spur_bin = int(np.argmax(others))
    if noise <= 0:
        raise MeasureError("the record has no quantisation noise, so it is not a converter's")
    return {
        "sndr_db": 10 * math.log10(signal / noise),
        "sfdr_db": 10 * math.log10(signal / others[spur_bin]),
        "spur_bin": spur_bin,
        "power_db": 10 * np.log10(np.maximum(power, 1e-30) / signal),
    }


# CODE DENSITY
def code_density(codes, bits, minimum_per_code=10):
    """DNL and INL in LSB from the histogram of a linear ramp.

    The end codes collect the over-range, so they are left out of both. The record must
    hold on average at least minimum_per_code samples for each inner code; a code that
    never appears is a missing code, DNL -1."""
    counts = np.bincount(np.asarray(codes), minlength=2 ** bits).astype(float)
    inner = counts[1:-1]
    if inner.mean() < minimum_per_code:
        raise MeasureError(f"the ramp gives {inner.mean():.1f} samples a code, under {minimum_per_code}")
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl)  # at each code's upper edge, zero at both ends
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "missing_codes": int(np.sum(inner == 0)),
        "mean_per_code": float(inner.mean()),
    }


# SIGNAL BIN
def signal_bin(record):
    """The bin of a coherent record's largest tone."""
    samples = np.asarray(record, dtype=float)
    if len(samples) < 16 or not np.all(np.isfinite(samples)):
        raise MeasureError(f"a record of {len(samples)} samples is too short or not finite")
    power = np.abs(np.fft.rfft(samples - samples.mean()))[:len(samples) // 2] ** 2
    power[0] = 0
    if not power.any():
        raise MeasureError("the record has no tone")
    return int(np.argmax(power))

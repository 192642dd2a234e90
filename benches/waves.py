import os
import re
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def column_name(word):
    word = word.lower()
    voltage = re.fullmatch(r"v\((\w+)\)", word)
    return voltage[1] if voltage else word


def read_wave(path, columns):
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise WaveError(f"{path} holds {len(lines)} lines, too few for a transient run")

    names = [column_name(word) for word in lines[0].split()]
    if missing := [name for name in columns if name not in names]:
        raise WaveError(f"{path} has no column {', '.join(missing)}")
    if repeated := sorted({name for name in columns if names.count(name) > 1}):
        raise WaveError(f"{path} has the column {', '.join(repeated)} more than once")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} fields where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        number = 2 + int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise WaveError(f"{path}:{number}: NaN or infinite value")

    wave = {name: data[:, names.index(name)] for name in columns}
    if np.any(np.diff(wave["time"]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return wave


def falling_crossings(time, signal, level):
    """Instants where signal falls through level, both sampled on the same time points."""
    offset = signal - level
    above = offset >= 0
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = offset[index], offset[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def rising_crossings(time, signal, level):
    return falling_crossings(time, -signal, -level)


def at(wave, name, instants):
    return np.interp(instants, wave["time"], wave[name])


VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path, names):
    """Changes of the named one-bit signals in a VCD file, as (times, states) with states from "01xz"."""
    try:
        words = path.read_text().split()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None

    # HEADER
    unit = None
    codes = {}
    place = 0
    while place < len(words) and words[place] != "$enddefinitions":
        if words[place] == "$timescale":
            text = "".join(words[place + 1:words.index("$end", place)])
            scale = re.fullmatch(r"(1|10|100)([munpf]?s)", text)
            if not scale:
                raise WaveError(f"{path}: timescale {text!r} not understood")
            unit = int(scale[1]) * VCD_UNITS[scale[2]]
        elif words[place] == "$var":
            width, code, name = words[place + 2:place + 5]
            if name in names:
                if name in codes.values():
                    raise WaveError(f"{path} declares {name} more than once")
                if width != "1":
                    raise WaveError(f"{path}: {name} is {width} bits wide, not 1")
                codes[code] = name
        place += 1
    if unit is None:
        raise WaveError(f"{path} has no timescale")
    if missing := [name for name in names if name not in codes.values()]:
        raise WaveError(f"{path} has no signal {', '.join(missing)}")

    # VALUE CHANGES
    # ngspice writes the initial values with no time stamp before them.
    changes = {name: ([], []) for name in names}
    now = 0.0
    values = iter(words[place + 2:])
    for word in values:
        if word[0] in "rRbB":
            next(values, None)
        elif word.startswith("$"):
            continue
        elif word.startswith("#"):
            try:
                instant = int(word[1:]) * unit
            except ValueError:
                raise WaveError(f"{path}: time {word!r} is not a number") from None
            if instant < now:
                raise WaveError(f"{path}: time runs backwards at {word}")
            now = instant
        elif word[0] in "01xzXZ" and len(word) > 1:
            if word[1:] in codes:
                times, states = changes[codes[word[1:]]]
                times.append(now)
                states.append(word[0].lower())
        else:
            raise WaveError(f"{path}: {word!r} is not a value change")
    for name, (times, _) in changes.items():
        if not times:
            raise WaveError(f"{path} holds no value of {name}")
    return {name: (np.array(times), np.array(states)) for name, (times, states) in changes.items()}


def state_at(changes, instants):
    """The state of a signal from read_vcd at each instant; a change exactly at an instant counts."""
    times, states = changes
    index = np.searchsorted(times, instants, side="right") - 1
    if np.any(index < 0):
        raise WaveError(f"no value before {np.min(instants) * 1e9:.3f} ns")
    return states[index]


def run_file(name):
    """A file of the run that signoff points SIGNOFF_DIR at."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def read_run(wave_file, columns):
    return read_wave(run_file(wave_file), columns)

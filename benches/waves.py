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


def at(wave, name, instants):
    return np.interp(instants, wave["time"], wave[name])


def read_run(wave_file, columns):
    """The named waveform file of the run that signoff points SIGNOFF_DIR at."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return read_wave(Path(folder) / wave_file, columns)

"""Reading ngspice wrdata tables and putting them on a uniform time grid."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise WaveformError(f"{path}: first column is not {scale}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: {scale} runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise WaveformError(f"no column {name!r} (have {', '.join(table)})") from None


def uniform(time, value, step, start=None, stop=None):
    """Linear interpolation of one waveform onto a grid of the given step."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    count = int(math.floor((stop - start) / step)) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def crossing(time, value, level, rising, after=0.0):
    """First time after `after` that value crosses level in the given direction."""
    above = value >= level
    for index in range(1, len(value)):
        if time[index] <= after:
            continue
        if rising and above[index] and not above[index - 1]:
            break
        if not rising and above[index - 1] and not above[index]:
            break
    else:
        direction = "rising" if rising else "falling"
        raise WaveformError(f"no {direction} crossing of {level:.4g} after {after:.4g} s")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

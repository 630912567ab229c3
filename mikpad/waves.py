"""Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
import numpy as np


class WaveError(RuntimeError):
    pass


def plain_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_wrdata(path, names):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise WaveError(f"{path} holds no waveform")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path} has a line that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise WaveError(f"{path} has {len(header)} names but rows of another width")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path} has time running backwards")
    columns = {plain_name(name): table[:, index] for index, name in enumerate(header)}
    waves = {"time": table[:, 0]}
    for name in names:
        key = plain_name(name)
        if key not in columns:
            raise WaveError(f"{path} has no vector {name}")
        waves[name] = columns[key]
    return waves


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise WaveError(f"{when:g} s lies outside the waveform")
    return float(np.interp(when, time, value))

"""Bits recovered by the macro, read off the controller outputs at each falling edge."""
import numpy as np

from mikpad.waves import WaveError, crossings, value_at
from mikpad import timing


def falling_edges(waves, vdd):
    edges = crossings(waves["time"], waves["clk"], vdd / 2, -1)
    if len(edges) == 0:
        raise WaveError("the clock never falls")
    return edges


def sample(waves, name, when, vdd):
    level = value_at(waves["time"], waves[name], when)
    if 0.2 * vdd < level < 0.8 * vdd:
        raise WaveError(f"{name} is {level:.2f} V at {when * 1e9:.1f} ns, neither low nor high")
    return int(level > vdd / 2)


def bit_errors(waves, expected, first_fall, vdd):
    """Count expected bits that are wrong, not valid, or have no falling edge to carry them."""
    edges = falling_edges(waves, vdd)
    errors = 0
    for index, bit in enumerate(expected):
        nominal = first_fall + index * timing.PERIOD
        near = edges[np.abs(edges - nominal) < timing.PERIOD / 4]
        if len(near) != 1:
            errors += 1
            continue
        when = near[0] + timing.SAMPLE_AFTER_FALL
        if when > waves["time"][-1]:
            errors += 1
            continue
        if sample(waves, "valid", when, vdd) != 1 or sample(waves, "data", when, vdd) != bit:
            errors += 1
    return errors


def wake_time(waves, vdd):
    """Release of sleep to the first data = 1 that follows a detected UP, with every later bit right.

    The expected bit at each falling edge is the sensor level at the rising edge before it.
    """
    time = waves["time"]
    releases = crossings(time, waves["sleep"], vdd / 2, -1)
    if len(releases) == 0:
        raise WaveError("sleep is never released")
    release = releases[-1]
    edges = [edge for edge in falling_edges(waves, vdd)
             if edge > release and edge + timing.SAMPLE_AFTER_FALL <= time[-1]]
    if not edges:
        raise WaveError("no falling edge after the release")

    bits = []
    for edge in edges:
        when = edge + timing.SAMPLE_AFTER_FALL
        sensor = value_at(time, waves["sensor"], edge - timing.PERIOD / 2) > timing.SENSOR_HIGH / 2
        bits.append((edge, sample(waves, "valid", when, vdd), sample(waves, "data", when, vdd),
                     sample(waves, "up", edge - 1e-9, vdd), int(sensor)))

    first = None
    for index, (edge, valid, data, up, sensor) in enumerate(bits):
        if valid and data == 1 and up == 1 and sensor == 1:
            first = index
            break
    if first is None:
        raise WaveError("no data = 1 after a detected UP")
    later = bits[first:]
    if len(later) < 4:
        raise WaveError("fewer than four bits follow the first correct bit")
    wrong = [edge for edge, valid, data, up, sensor in later if not valid or data != sensor]
    if wrong:
        raise WaveError(f"bit wrong after the first correct one, at {wrong[0] * 1e9:.0f} ns")
    rise = crossings(time, waves["data"], vdd / 2, 1)
    rise = rise[(rise > bits[first][0] - 1e-9) & (rise < bits[first][0] + timing.PERIOD / 2)]
    if len(rise) != 1:
        raise WaveError("data does not rise once at the first correct bit")
    return rise[0] - release

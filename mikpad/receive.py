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


def flagged(waves, when, vdd):
    return "err" in waves and sample(waves, "err", when, vdd) == 1


def bit_errors(waves, expected, first_fall, vdd):
    """Count expected bits that are wrong, not valid, flagged by err, or have no falling edge to carry them."""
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
        if (sample(waves, "valid", when, vdd) != 1 or sample(waves, "data", when, vdd) != bit
                or flagged(waves, when, vdd)):
            errors += 1
    return errors


def decision_delays(waves, decisions, vdd):
    """Clock rise to up or dn rise for each (nominal rising edge, direction), None where none is found."""
    time = waves["time"]
    clock_rises = crossings(time, waves["clk"], vdd / 2, 1)
    outputs = {1: crossings(time, waves["up"], vdd / 2, 1), -1: crossings(time, waves["dn"], vdd / 2, 1)}
    delays = []
    for nominal, direction in decisions:
        if direction not in outputs:
            raise ValueError("a decision is +1 (up) or -1 (dn)")
        near = clock_rises[np.abs(clock_rises - nominal) < timing.PERIOD / 4]
        if len(near) != 1:
            delays.append(None)
            continue
        rises = outputs[direction]
        rises = rises[(rises > near[0]) & (rises < near[0] + timing.PERIOD / 2)]
        delays.append(rises[0] - near[0] if len(rises) else None)
    return delays


def worst_delay(delays):
    found = [delay for delay in delays if delay is not None]
    if not found:
        raise WaveError("no expected decision reached up or dn")
    return max(found)


def wake_times(waves, vdd, cases, least_bits=4):
    """Release of sleep to the first valid bit, for each of the expected number of releases.

    Every bit sampled with valid high before the next sleep must equal the line level at the
    rising edge that evaluated it, and valid must stay high once it has risen.
    """
    time = waves["time"]
    releases = crossings(time, waves["sleep"], vdd / 2, -1)
    if len(releases) != cases:
        raise WaveError(f"sleep is released {len(releases)} times, not {cases}")
    sleeps = crossings(time, waves["sleep"], vdd / 2, 1)
    valid_rises = crossings(time, waves["valid"], vdd / 2, 1)
    edges = falling_edges(waves, vdd)

    results = []
    for number, release in enumerate(releases, 1):
        later = sleeps[sleeps > release]
        end = later[0] if len(later) else time[-1]
        first = valid_rises[(valid_rises > release) & (valid_rises < end)]
        if len(first) == 0:
            raise WaveError(f"wake {number}: valid never rises after the release at {release * 1e9:.1f} ns")
        bits = 0
        for edge in edges[(edges > release) & (edges + timing.SAMPLE_AFTER_FALL < end)]:
            when = edge + timing.SAMPLE_AFTER_FALL
            if not sample(waves, "valid", when, vdd):
                if bits:
                    raise WaveError(f"wake {number}: valid falls at {edge * 1e9:.1f} ns")
                continue
            line = int(value_at(time, waves["sensor"], edge - timing.PERIOD / 2) > timing.SENSOR_HIGH / 2)
            if sample(waves, "data", when, vdd) != line or flagged(waves, when, vdd):
                raise WaveError(f"wake {number}: valid wrong bit at {edge * 1e9:.1f} ns")
            bits += 1
        if bits < least_bits:
            raise WaveError(f"wake {number}: {bits} valid bits before the next sleep, fewer than {least_bits}")
        results.append(first[0] - release)
    return results

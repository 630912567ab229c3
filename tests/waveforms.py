"""Synthetic controller waveforms with a known answer."""
import numpy as np

from mikpad import timing

VDD = 1.8
STEP = 1e-9


def clock(time):
    phase = (time - timing.FIRST_RISE) % timing.PERIOD
    return np.where((time >= timing.FIRST_RISE) & (phase < timing.PERIOD / 2), VDD, 0.0)


def level_after(time, changes, initial=0, high=VDD):
    """A logic wave that takes each (time, level) in changes, with 1 ns edges."""
    wave = np.full_like(time, initial * high)
    for when, level in changes:
        edge = np.clip((time - when) / STEP, 0, 1)
        wave = np.where(time >= when, wave * (1 - edge) + level * high * edge, wave)
    return wave


def link_waves(bits, shift=0, delays=None):
    """Controller outputs as a correct receiver gives them, with data delayed by shift cycles.

    up or dn rises delays[k] after the rising edge that evaluates bit k where the bit changes.
    """
    cycles = len(bits) + 6
    time = np.arange(0, timing.rise(cycles), 0.5e-9)
    received = [None] * shift + list(bits)
    data = [(timing.fall(3 + index) + 0.3e-9, bit) for index, bit in enumerate(received) if bit is not None]
    valid = [(timing.fall(3) - timing.PERIOD + 0.3e-9, 1)]
    up, dn = [], []
    level = 0
    for index, bit in enumerate(bits):
        if bit != level and delays is not None:
            edge = timing.rise(3 + index)
            target = up if bit else dn
            target += [(edge + delays[index], 1), (edge + 20e-9, 0)]
        level = bit
    return {"time": time, "clk": clock(time), "data": level_after(time, data),
            "valid": level_after(time, valid), "up": level_after(time, up), "dn": level_after(time, dn),
            "err": np.zeros_like(time)}


CASE_CYCLES = 10


def wake_waves(first_valid, wrong_before=None, wrong_after=None, valid_drop=None):
    """Wakes released 10 ns after rise(10j), the line alternating from rise(10j + 2) + 75 ns for six cycles.

    Case j raises valid at fall(10j + 3 + first_valid[j]) and then follows the line until its sleep at
    rise(10j + 9) + 10 ns. wrong_before = (j, k) raises valid k cycles early with the wrong level,
    wrong_after = (j, k) inverts the bit at fall(9j + 3 + k), and valid_drop = (j, k) drops valid there.
    """
    cases = len(first_valid)
    time = np.arange(0, timing.rise(CASE_CYCLES * cases + 1), 0.5e-9)
    sleep, sensor, data, valid = [], [], [], []
    for j, delay in enumerate(first_valid):
        base = CASE_CYCLES * j
        sleep.append((timing.rise(base) + timing.RELEASE_AFTER_RISE, 0))
        sleep.append((timing.rise(base + 9) + timing.RELEASE_AFTER_RISE, 1))
        line = [(timing.rise(base + 2 + k) + timing.SENSOR_AFTER_RISE, (k + 1) % 2) for k in range(6)]
        sensor += line
        first = base + 3 + delay
        if wrong_before is not None and wrong_before[0] == j:
            first -= wrong_before[1]
        for cycle in range(first, base + 9):
            level = 0
            for when, value in line:
                if when < timing.rise(cycle):
                    level = value
            if wrong_after == (j, cycle - base - 3) or (wrong_before and wrong_before[0] == j and cycle < first
                                                        + wrong_before[1]):
                level = 1 - level
            data.append((timing.fall(cycle) + 0.3e-9, level))
            dropped = valid_drop == (j, cycle - base - 3)
            valid.append((timing.fall(cycle) + 0.3e-9, 0 if dropped else 1))
        data.append((timing.rise(base + 9) + 11e-9, 0))
        valid.append((timing.rise(base + 9) + 11e-9, 0))
    return {"time": time, "clk": clock(time), "sleep": level_after(time, sleep, initial=1),
            "sensor": level_after(time, sensor, high=timing.SENSOR_HIGH), "data": level_after(time, data),
            "valid": level_after(time, valid), "err": np.zeros_like(time)}


def write_wrdata(path, waves, names):
    columns = [waves["time"]] + [waves[name] for name in names]
    header = " time " + " ".join(f"v({name})" for name in names)
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.9e")

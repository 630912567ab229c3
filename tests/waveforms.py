"""Synthetic controller waveforms with a known answer."""
import numpy as np

from mikpad import timing

VDD = 1.8
STEP = 1e-9


def clock(time):
    phase = (time - timing.FIRST_RISE) % timing.PERIOD
    return np.where((time >= timing.FIRST_RISE) & (phase < timing.PERIOD / 2), VDD, 0.0)


def level_after(time, changes, initial=0):
    """A logic wave that takes each (time, level) in changes, with 1 ns edges."""
    wave = np.full_like(time, initial * VDD)
    for when, level in changes:
        edge = np.clip((time - when) / STEP, 0, 1)
        wave = np.where(time >= when, wave * (1 - edge) + level * VDD * edge, wave)
    return wave


def link_waves(bits, shift=0):
    """Controller outputs as a correct receiver gives them, with data delayed by shift cycles."""
    cycles = len(bits) + 6
    time = np.arange(0, timing.rise(cycles), 0.5e-9)
    received = [None] * shift + list(bits)
    data = [(timing.fall(3 + index) + 0.3e-9, bit) for index, bit in enumerate(received) if bit is not None]
    valid = [(timing.fall(3) - timing.PERIOD + 0.3e-9, 1)]
    return {"time": time, "clk": clock(time), "data": level_after(time, data),
            "valid": level_after(time, valid)}

import numpy as np
import pytest

from mikpad import receive, timing
from mikpad.lfsr import lfsr_bits
from mikpad.waves import WaveError, crossings
from tests.waveforms import VDD, clock, level_after, link_waves


def test_crossings_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert crossings(time, value, 1.0, 1) == pytest.approx([0.5])
    assert crossings(time, value, 1.0, -1) == pytest.approx([2.5])


def test_correct_link_has_no_errors():
    bits = lfsr_bits(60)
    assert receive.bit_errors(link_waves(bits), bits, timing.fall(3), VDD) == 0


def test_one_flipped_bit_counts_once():
    bits = lfsr_bits(60)
    sent = list(bits)
    sent[10] ^= 1
    assert receive.bit_errors(link_waves(sent), bits, timing.fall(3), VDD) == 1


def test_late_data_counts_every_changed_bit():
    bits = lfsr_bits(60)
    late = receive.bit_errors(link_waves(bits, shift=1), bits, timing.fall(3), VDD)
    changes = sum(a != b for a, b in zip(bits[1:], bits[:-1])) + 1
    assert late == changes


def test_inverted_data_is_all_wrong():
    bits = lfsr_bits(60)
    inverted = [1 - bit for bit in bits]
    assert receive.bit_errors(link_waves(inverted), bits, timing.fall(3), VDD) == 60


def test_missing_clock_edges_count_as_errors():
    bits = lfsr_bits(60)
    waves = link_waves(bits)
    stop = timing.fall(3 + 49) + 10e-9
    waves["clk"] = np.where(waves["time"] > stop, 0.0, waves["clk"])
    assert receive.bit_errors(waves, bits, timing.fall(3), VDD) == 10


def test_data_stuck_midway_fails():
    bits = lfsr_bits(60)
    waves = link_waves(bits)
    waves["data"] = np.full_like(waves["data"], VDD / 2)
    with pytest.raises(WaveError):
        receive.bit_errors(waves, bits, timing.fall(3), VDD)


def wake_waves(release_cycle, first_data_fall, bad_fall=None, up_seen=True):
    """Sleep released 10 ns after a rising edge, sensor alternating from FIRST_BIT_RISE."""
    time = np.arange(0, timing.rise(12), 0.5e-9)
    release = timing.rise(release_cycle) + timing.RELEASE_AFTER_RISE
    sensor_edges = [(timing.FIRST_BIT_RISE + timing.SENSOR_AFTER_RISE + k * timing.PERIOD, (k + 1) % 2)
                    for k in range(8)]
    sensor = level_after(time, sensor_edges) * timing.SENSOR_HIGH / VDD
    data = []
    up = []
    for k in range(8):
        edge = timing.fall(3 + k)
        if edge >= first_data_fall:
            level = (k + 1) % 2
            if edge == bad_fall:
                level = 1 - level
            data.append((edge + 0.3e-9, level))
        if k % 2 == 0 and up_seen:
            up += [(timing.rise(3 + k) + 3e-9, 1), (timing.rise(4 + k), 0)]
    valid = [(timing.fall(2) + 0.3e-9, 1)]
    return {"time": time, "clk": clock(time), "sleep": level_after(time, [(release, 0)], initial=1),
            "sensor": sensor, "up": level_after(time, up), "data": level_after(time, data),
            "valid": level_after(time, valid)}


def test_wake_time_known_answer():
    waves = wake_waves(0, timing.fall(3))
    expected = (timing.fall(3) + 0.8e-9) - (timing.rise(0) + timing.RELEASE_AFTER_RISE + 0.5e-9)
    assert receive.wake_time(waves, VDD) == pytest.approx(expected, abs=0.1e-9)


def test_wake_counts_from_the_last_release():
    early = wake_waves(0, timing.fall(3))
    waves = dict(early)
    later_release = timing.rise(1) + timing.RELEASE_AFTER_RISE
    waves["sleep"] = level_after(waves["time"], [(timing.rise(0) + 10e-9, 0), (timing.rise(0) + 20e-9, 1),
                                                  (later_release, 0)], initial=1)
    shorter = receive.wake_time(waves, VDD)
    assert shorter == pytest.approx(receive.wake_time(early, VDD) - timing.PERIOD, abs=0.1e-9)


def test_late_first_bit_gives_longer_wake():
    on_time = receive.wake_time(wake_waves(0, timing.fall(3)), VDD)
    late = receive.wake_time(wake_waves(0, timing.fall(5)), VDD)
    assert late == pytest.approx(on_time + 2 * timing.PERIOD, abs=0.1e-9)


def test_wrong_bit_after_first_fails():
    with pytest.raises(WaveError):
        receive.wake_time(wake_waves(0, timing.fall(3), bad_fall=timing.fall(6)), VDD)


def test_data_without_up_does_not_count():
    with pytest.raises(WaveError):
        receive.wake_time(wake_waves(0, timing.fall(3), up_seen=False), VDD)


def test_never_released_fails():
    waves = wake_waves(0, timing.fall(3))
    waves["sleep"] = np.full_like(waves["sleep"], VDD)
    with pytest.raises(WaveError):
        receive.wake_time(waves, VDD)

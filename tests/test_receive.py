import numpy as np
import pytest

from mikpad import receive, timing
from mikpad.lfsr import lfsr_bits
from mikpad.waves import WaveError, crossings
from tests.waveforms import VDD, link_waves, wake_waves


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


def test_flagged_bit_counts_as_error():
    bits = lfsr_bits(60)
    waves = link_waves(bits)
    flag = timing.fall(3 + 20)
    waves["err"] = np.where((waves["time"] > flag) & (waves["time"] < flag + 60e-9), VDD, 0.0)
    assert receive.bit_errors(waves, bits, timing.fall(3), VDD) == 1


def decisions(bits):
    result, level = [], 0
    for index, bit in enumerate(bits):
        if bit != level:
            result.append((timing.rise(3 + index), 1 if bit else -1))
        level = bit
    return result


def test_decision_delay_known_answer():
    bits = [1, 0, 0, 1]
    delays = [3e-9, 5e-9, 0, 2e-9]
    found = receive.decision_delays(link_waves(bits, delays=delays), decisions(bits), VDD)
    # clock edge sampled at 0.5 ns crosses 0.25 ns early, outputs cross mid-ramp 0.5 ns late
    assert found == pytest.approx([3.75e-9, 5.75e-9, 2.75e-9], abs=0.01e-9)


@pytest.mark.parametrize("delays, worst", [([3e-9, 6e-9], 6.75e-9), ([6e-9, 3e-9], 6.75e-9)])
def test_worst_delay_either_order(delays, worst):
    bits = [1, 0]
    found = receive.decision_delays(link_waves(bits, delays=delays), decisions(bits), VDD)
    assert receive.worst_delay(found) == pytest.approx(worst, abs=0.01e-9)


def test_swapped_direction_is_missing():
    bits = [1, 0]
    swapped = [(when, -direction) for when, direction in decisions(bits)]
    found = receive.decision_delays(link_waves(bits, delays=[3e-9, 3e-9]), swapped, VDD)
    assert found == [None, None]
    with pytest.raises(WaveError):
        receive.worst_delay(found)


def test_bad_direction_fails():
    with pytest.raises(ValueError):
        receive.decision_delays(link_waves([1], delays=[3e-9]), [(timing.rise(3), 0)], VDD)


def wake_expected(delay):
    return 340.3e-9 + delay * timing.PERIOD


def test_wake_times_known_answer():
    times = receive.wake_times(wake_waves([0, 1]), VDD, 2)
    assert times == pytest.approx([wake_expected(0), wake_expected(1)], abs=0.05e-9)


def test_wake_wrong_bit_before_the_counted_one_fails():
    with pytest.raises(WaveError, match="wake 2: valid wrong bit"):
        receive.wake_times(wake_waves([0, 1], wrong_before=(1, 1)), VDD, 2)


def test_wake_wrong_bit_after_the_first_fails():
    with pytest.raises(WaveError, match="wake 1: valid wrong bit"):
        receive.wake_times(wake_waves([0, 0], wrong_after=(0, 2)), VDD, 2)


def test_wake_valid_dropping_fails():
    with pytest.raises(WaveError, match="valid falls"):
        receive.wake_times(wake_waves([0, 0], valid_drop=(1, 2)), VDD, 2)


def test_wake_flagged_bit_fails():
    waves = wake_waves([0, 0])
    flag = timing.fall(3)
    waves["err"] = np.where((waves["time"] > flag) & (waves["time"] < flag + 60e-9), VDD, 0.0)
    with pytest.raises(WaveError, match="wake 1"):
        receive.wake_times(waves, VDD, 2)


def test_wake_without_valid_fails():
    waves = wake_waves([0, 0])
    waves["valid"] = np.zeros_like(waves["valid"])
    with pytest.raises(WaveError, match="valid never rises"):
        receive.wake_times(waves, VDD, 2)


def test_wake_with_too_few_bits_fails():
    with pytest.raises(WaveError, match="fewer than"):
        receive.wake_times(wake_waves([0, 3]), VDD, 2)


def test_wake_counts_releases():
    with pytest.raises(WaveError, match="released 2 times"):
        receive.wake_times(wake_waves([0, 0]), VDD, 4)


def test_wake_data_stuck_midway_fails():
    waves = wake_waves([0, 0])
    waves["data"] = np.full_like(waves["data"], VDD / 2)
    with pytest.raises(WaveError, match="neither low nor high"):
        receive.wake_times(waves, VDD, 2)

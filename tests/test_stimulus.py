import numpy as np
import pytest

from mikpad import stimulus, timing
from mikpad.lfsr import lfsr_bits


def parse(text, name):
    """Times and values of one PWL source in a generated include, with {vdd} as 1.8."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    body = lines[start].split("pwl(", 1)[1]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body += " " + line[1:]
    words = body.rstrip(")").replace("{vdd}", "1.8").split()
    times = np.array([float(word.rstrip("n")) * 1e-9 if word.endswith("n") else float(word) for word in words[::2]])
    return times, np.array([float(word) for word in words[1::2]])


def test_link_sensor_carries_the_lfsr_bits():
    times, values = parse(stimulus.link_include(), "vsensor")
    levels = [np.interp(timing.rise(3 + index), times, values) for index in range(timing.LINK_BITS)]
    assert [int(level > 0.8) for level in levels] == lfsr_bits(timing.LINK_BITS)
    assert max(values) == pytest.approx(timing.SENSOR_HIGH)


def test_link_sensor_edges_are_2ns_after_75ns():
    times, values = parse(stimulus.link_include(), "vsensor")
    moving = np.nonzero(np.diff(values))[0]
    starts = times[moving]
    assert np.allclose((starts - timing.FIRST_RISE) % timing.PERIOD, timing.SENSOR_AFTER_RISE, atol=1e-12)
    assert np.allclose(times[moving + 1] - starts, timing.SENSOR_EDGE, atol=1e-12)


def test_wake_sleep_releases_at_the_case_times():
    times, values = parse(stimulus.wake_include(), "vsleep")
    falls = times[:-1][np.diff(values) < 0]
    assert falls == pytest.approx([case.release for case in timing.WAKE_CASES], abs=1e-12)
    assert values[0] > 0.9


def test_clock_stops_between_the_sleep_and_the_release():
    stopped = next(case for case in timing.WAKE_CASES if case.name == "stopped_clock")
    before = next(case for case in timing.WAKE_CASES if case.name == "before_rise")
    assert before.sleep_after < timing.CLOCK_STOP < stopped.release < timing.CLOCK_RESTART
    # the clock stops in its low phase, after the falling edge that follows the sleep
    assert (timing.CLOCK_STOP - timing.FIRST_RISE) % timing.PERIOD > timing.PERIOD / 2
    assert (timing.CLOCK_RESTART - timing.FIRST_RISE) % timing.PERIOD > timing.PERIOD / 2


def test_line_is_high_at_the_last_sleep():
    times, values = parse(stimulus.wake_include(), "vsensor")
    high_case = timing.WAKE_CASES[-1]
    assert np.interp(high_case.release, times, values) == pytest.approx(timing.SENSOR_HIGH)


def test_overlapping_edges_fail():
    with pytest.raises(ValueError):
        stimulus.points([(10e-9, 1), (11e-9, 0)], 0, "1.6", 2e-9)


def test_tree_inputs_follow_their_patterns():
    text = stimulus.tree_include()
    for side, index in (("up", 0), ("dn", 1)):
        for bit in range(4):
            times, values = parse(text, f"vdecision_{side}{bit}")
            for cycle in range(timing.TREE_CYCLES):
                edge = timing.rise(1 + cycle)
                want = timing.tree_patterns(cycle)[index] >> bit & 1
                assert np.interp(edge + 20e-9, times, values) == pytest.approx(1.8 * want)
                assert np.interp(edge + 4.6e-9, times, values) == 0
                assert np.interp(edge + 52e-9, times, values) == 0


def test_tree_inputs_rise_4p65ns_after_the_edge():
    times, values = parse(stimulus.tree_include(), "vdecision_up0")
    rising = times[:-1][np.diff(values) > 0]
    falling = times[:-1][np.diff(values) < 0]
    assert np.allclose((rising - timing.FIRST_RISE) % timing.PERIOD, 4.65e-9, atol=1e-12)
    assert np.allclose((falling - timing.FIRST_RISE) % timing.PERIOD, 51e-9, atol=1e-12)


def test_tree_patterns_cover_every_mask():
    patterns = [timing.tree_patterns(cycle) for cycle in range(timing.TREE_CYCLES)]
    assert {up for up, dn in patterns if dn == 0} == set(range(16))
    assert {dn for up, dn in patterns if up == 0} == set(range(16))
    assert sum(1 for up, dn in patterns if up and dn) == 4


def test_tree_deck_expects_what_the_patterns_drive():
    with open("benches/tree_merge.sp") as handle:
        deck = handle.read()
    assert "  let want_up = (k ge 1 and k le 15) or k ge 32\n" in deck
    assert "  let want_dn = (k ge 17 and k le 31) or k ge 32\n" in deck
    for k in range(timing.TREE_CYCLES):
        up, dn = timing.tree_patterns(k)
        assert (up != 0) == ((1 <= k <= 15) or k >= 32)
        assert (dn != 0) == ((17 <= k <= 31) or k >= 32)

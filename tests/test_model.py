import math
import os
import re
import sys

import pytest

from mikpad import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model as bench  # noqa: E402


def side(spacing=50.0, mean=0.0, sigma=0.0, noise=1.0):
    return {"spacing_mv": spacing, "offset_mean_mv": mean, "offset_sigma_mv": sigma, "noise_mv": noise}


def test_six_sigma_from_the_step_gives_about_one_in_a_billion():
    # a threshold 94 mV with 1 mV of noise is 6 sigma from the 100 mV step
    assert model.log_wrong_cycle(100, 94, 50, 1.0, 1.0, pads=1) / model.LN10 == pytest.approx(-9.006, abs=0.01)


def test_twice_the_noise_or_a_swapped_sign_is_far_off():
    assert model.log_wrong_cycle(100, 94, 50, 2.0, 2.0, pads=1) / model.LN10 == pytest.approx(-2.87, abs=0.02)
    assert model.log_wrong_cycle(100, 106, 50, 1.0, 1.0, pads=1) / model.LN10 == pytest.approx(0.0, abs=1e-6)


def test_four_pads_must_all_miss():
    one = model.log_wrong_cycle(100, 94, 50, 1.0, 1.0, pads=1)
    four = model.log_wrong_cycle(100, 94, 50, 1.0, 1.0, pads=4)
    assert four == pytest.approx(4 * one, rel=1e-6)


def test_opposite_amplifier_firing_counts_on_any_pad():
    # a lowest opposite threshold of -94 mV fires 6 sigma below the +100 mV step on any of 4 pads
    log_false = model.log_wrong_cycle(100, 0, -94, 1.0, 1.0, pads=4)
    assert log_false / model.LN10 == pytest.approx(-9.006 + math.log10(4), abs=0.01)


def test_worst_threshold_is_three_sigma_above_the_mean():
    high, low = model.worst_thresholds(50.0, 4.0, 3.0)
    assert (high, low) == pytest.approx((63.0, 45.0))


def test_ber_takes_the_worse_side_in_both_orders():
    # up: 94 mV worst threshold (6 sigma), dn: 97 mV (3 sigma)
    good = side(spacing=85.0, mean=0.0, sigma=3.0, noise=1.0)
    bad = side(spacing=88.0, mean=0.0, sigma=3.0, noise=1.0)
    expected = 4 * model.log_q(3.0) / model.LN10
    assert model.ber_log10(good, bad) == pytest.approx(expected, abs=0.01)
    assert model.ber_log10(bad, good) == pytest.approx(expected, abs=0.01)


def test_ber_of_a_healthy_receiver_is_finite_far_below_one_in_a_billion():
    value = model.ber_log10(side(spacing=50, mean=4, sigma=3.5, noise=0.46), side(spacing=50, mean=4, sigma=3.5, noise=0.46))
    assert math.isfinite(value) and value < -1000


def test_offset_statistics():
    mean, sigma = model.offset_statistics([51.0, 53.0, 55.0], 50.0)
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.0)
    with pytest.raises(model.ModelError):
        model.offset_statistics([51.0], 50.0)


def test_step50_of_one_pad_is_its_threshold_and_of_four_a_sigma_below():
    assert model.step50_mv(55.0, 0.5, pads=1) == pytest.approx(55.0)
    assert model.step50_mv(55.0, 0.5, pads=4) == pytest.approx(55.0 - 0.5 * 0.998, abs=0.002)


def test_half_step_needs_a_miss_below_a_detection():
    assert model.half_step(54.0, 55.0) == pytest.approx(54.5)
    with pytest.raises(model.ModelError):
        model.half_step(55.0, 54.0)


@pytest.mark.parametrize("trip", [57.3, 26.0, 140.0])
def test_search_finds_a_trip_inside_and_beyond_the_first_bracket(trip):
    up, dn, runs = bench.search_steps((52.2, 52.2), lambda run, up_mv, dn_mv: (up_mv >= trip, up_mv, dn_mv >= trip - 3, dn_mv))
    assert up == pytest.approx(trip, abs=1.0)
    assert dn == pytest.approx(trip - 3, abs=1.0)
    assert runs <= bench.SEARCH_RUNS


def test_search_brackets_each_side_on_its_own_centre():
    first = []

    def judge(run, up_mv, dn_mv):
        if run == 0:
            first.extend((up_mv, dn_mv))
        return up_mv >= 92.0, up_mv, dn_mv >= 45.0, dn_mv

    up, dn, runs = bench.search_steps((92.7, 44.1), judge)
    assert first == [pytest.approx(92.7), pytest.approx(44.1)]
    assert up == pytest.approx(92.0, abs=1.0)
    assert dn == pytest.approx(45.0, abs=1.0)
    assert runs <= 7


def test_search_fails_beyond_the_window():
    with pytest.raises(model.ModelError):
        bench.search_steps((52.2, 52.2), lambda run, up_mv, dn_mv: (False, up_mv, dn_mv >= 50, dn_mv))


HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 num_threads=1\n.temp 27\n"


def test_mismatch_header_switches_mismatch_on_and_sets_the_seed():
    text = bench.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=7 num_threads=1\n" in text


@pytest.mark.parametrize("header", [HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
                                    HEADER.replace(".option seed=1 ", ".option "), ""])
def test_mismatch_header_without_its_lines_fails(header):
    with pytest.raises(model.ModelError):
        bench.mismatch_header(header, 7)


def test_deck_puts_the_cells_first_and_refuses_a_missing_line():
    text = bench.deck("title", "h.spice", "c.spice", "old title\n.include $ROOT/x\n.param a=1\n", [(".param a=1", ".param a=2")])
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include h.spice", ".include c.spice"]
    assert ".param a=2" in lines and f".include {bench.ROOT}/x" in lines
    with pytest.raises(model.ModelError):
        bench.deck("title", "h", "c", "t\n.param b=1\n", [(".param a=1", ".param a=2")])


@pytest.mark.parametrize("output", ["ber = 1\n", "trip_up_mv = 1\ntrip_dn_mv = nan\n", "trip_up_mv = 1\ntrip_up_mv = 2\ntrip_dn_mv = 3\n"])
def test_missing_or_garbled_figures_fail(output):
    with pytest.raises(model.ModelError):
        bench.figures(output, ("trip_up_mv", "trip_dn_mv"))


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD"):
        monkeypatch.delenv("SIGNOFF_" + name, raising=False)
    with pytest.raises(model.ModelError):
        bench.environment()


def devices(path, names):
    found = {}
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if words and words[0] in names:
                found[words[0]] = (words[5], sorted(word for word in words[6:] if re.match(r"^[a-z]+=", word)))
    return found


def test_front_noise_bench_keeps_the_amplifier_sizes():
    names = ("xtail", "xinp", "xinn")
    amplifier = devices("circuits/strongarm.spice", names)
    bench_devices = devices("benches/model/front_noise.sp", names)
    assert len(amplifier) == 3 and amplifier == bench_devices

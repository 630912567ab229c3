import os

import pytest

from mikpad import wiring

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return wiring.capacitors(handle.read())


def test_values_in_every_notation():
    assert wiring.farads("2.4e-18") == pytest.approx(2.4e-18)
    assert wiring.farads("3.1f") == pytest.approx(3.1e-15)
    assert wiring.farads("0.2p") == pytest.approx(2e-13)
    for text in ("", "1.0x", "nan", "-1f"):
        with pytest.raises(wiring.WiringError):
            wiring.farads(text)


def test_known_budget():
    figures = wiring.pad_budget(read("wiring_macro.spice"), read("wiring_slice.spice"))
    assert figures["slice_pad_wiring_ff"] == pytest.approx(8.02)
    # pad0: 180 to vssa, 1.2 and 0.9 to its neighbours, 0.1 to clk; its own loop counts nothing
    assert figures["plate_route_ff"]["pad0"] == pytest.approx(182.2 - 8.02)
    assert figures["route_ff"]["pad0"] == pytest.approx(182.2 - 8.02 - wiring.PLATE_FF)
    assert figures["pad_pair_ff"]["pad1_pad2"] == pytest.approx(1.6)
    assert figures["worst_pair"] == "pad1_pad2"
    assert figures["worst_clocked"] == ("pad2", "xtree_up_x")
    assert figures["pad_clocked_ff"] == pytest.approx(0.3)
    wirings = [182.2, 184.3, 183.0, 182.0]
    spread = (max(wirings) - min(wirings)) / (sum(wirings) / 4) * 100
    assert figures["pad_wiring_spread_pct"] == pytest.approx(spread)


def test_worst_pair_and_clocked_net_in_both_orders():
    slice_caps = [("pad", "vssa", 8e-15)]
    base = [(f"pad{k}", "vssa", 180e-15) for k in range(4)]
    first = base + [("pad0", "pad1", 1.4e-15), ("pad3", "pad0", 0.7e-15), ("pad0", "clk_s", 0.2e-15),
                    ("pad1", "clk", 0.4e-15)]
    second = base + [("pad0", "pad1", 0.7e-15), ("pad3", "pad0", 1.4e-15), ("pad0", "clk_s", 0.4e-15),
                     ("pad1", "clk", 0.2e-15)]
    one = wiring.pad_budget(first, slice_caps)
    two = wiring.pad_budget(second, slice_caps)
    assert (one["worst_pair"], two["worst_pair"]) == ("pad0_pad1", "pad3_pad0")
    assert (one["worst_clocked"], two["worst_clocked"]) == (("pad1", "clk"), ("pad0", "clk_s"))
    assert one["pad_clocked_ff"] == two["pad_clocked_ff"] == pytest.approx(0.4)


def test_missing_pad_and_garbled_netlists_fail():
    slice_caps = [("pad", "vssa", 8e-15)]
    with pytest.raises(wiring.WiringError):
        wiring.pad_budget([(f"pad{k}", "vssa", 180e-15) for k in range(3)], slice_caps)
    with pytest.raises(wiring.WiringError):
        wiring.capacitors("* nothing\n.subckt x a b\n.ends\n")
    with pytest.raises(wiring.WiringError):
        wiring.capacitors("C1 pad0 vssa\n")
    with pytest.raises(wiring.WiringError):
        wiring.capacitors("C1 pad0 vssa 12zz\n")


def test_the_slice_own_clock_coupling_is_not_counted_as_the_macro_s():
    slice_caps = [("pad", "vssa", 8e-15), ("pad", "clk", 1.4e-15)]
    macro = [(f"pad{k}", "vssa", 180e-15) for k in range(4)] + [("pad2", "clk_s", 1.55e-15), ("pad1", "clk", 0.1e-15)]
    figures = wiring.pad_budget(macro, slice_caps)
    assert figures["worst_clocked"] == ("pad2", "clk_s")
    assert figures["pad_clocked_ff"] == pytest.approx(0.15)

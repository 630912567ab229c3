import pytest

from mikpad.lfsr import lfsr_bits


def test_known_sequence():
    assert "".join(map(str, lfsr_bits(15))) == "100010011010111"


def test_period_is_fifteen():
    bits = lfsr_bits(60)
    assert bits[:15] * 4 == bits
    assert sum(bits[:15]) == 8


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        lfsr_bits(4, seed=0)

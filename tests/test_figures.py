import pytest

from mikpad.figures import number


def test_number_reads_a_value():
    assert number("-1.5e-3", "delay") == -1.5e-3


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "nan", "inf"])
def test_number_refuses_garbled_text(text):
    with pytest.raises(KeyError, match="delay"):
        number(text, "delay", KeyError)

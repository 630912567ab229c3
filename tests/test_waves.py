import pytest

from mikpad.waves import WaveError, read_wrdata

CASES = "tests/cases"


def test_reads_named_vectors():
    waves = read_wrdata(f"{CASES}/wrdata_good.dat", ["clk", "data"])
    assert list(waves["time"]) == [0.0, 1e-9, 2e-9]
    assert list(waves["data"]) == [0.0, 0.9, 1.8]


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_empty.dat", "wrdata_short_row.dat",
                                  "no_such_file.dat"])
def test_bad_files_fail(name):
    with pytest.raises(WaveError):
        read_wrdata(f"{CASES}/{name}", ["clk", "data"])


def test_missing_vector_fails():
    with pytest.raises(WaveError):
        read_wrdata(f"{CASES}/wrdata_good.dat", ["clk", "valid"])

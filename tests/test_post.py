import pytest

from mikpad import post, timing
from mikpad.lfsr import lfsr_bits
from tests.waveforms import VDD, link_waves, wake_waves, write_wrdata

WAKE_NAMES = ["clk", "sleep", "sensor", "data", "valid", "err"]


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_link_figures(run_folder, capsys):
    bits = lfsr_bits(timing.LINK_BITS)
    delays = [3e-9 + 1e-9 * (index == 19) for index in range(len(bits))]
    write_wrdata(run_folder / "link.dat", link_waves(bits, delays=delays), ["clk", "up", "dn", "data", "valid", "err"])
    post.main(["post", "link"])
    printed = figures(capsys.readouterr().out)
    assert printed == pytest.approx({"bit_errors": 0, "missed_decisions": 0, "delay_ns": 4.75}, abs=0.01)


@pytest.mark.parametrize("first_valid", [[1, 0, 0, 0], [0, 0, 0, 1]])
def test_wake_picks_the_worst_case(run_folder, capsys, first_valid):
    write_wrdata(run_folder / "wake.dat", wake_waves(first_valid), WAKE_NAMES)
    post.main(["post", "wake"])
    printed = figures(capsys.readouterr().out)
    assert printed["wake_ns"] == pytest.approx(440.3, abs=0.05)
    names = [f"wake_{case.name}_ns" for case in timing.WAKE_CASES]
    assert [printed[name] for name in names] == pytest.approx([340.3 + 100 * d for d in first_valid], abs=0.05)


def test_wake_with_a_wrong_bit_exits_non_zero(run_folder):
    write_wrdata(run_folder / "wake.dat", wake_waves([0, 0, 0, 0], wrong_before=(3, 1)), WAKE_NAMES)
    with pytest.raises(SystemExit) as failure:
        post.main(["post", "wake"])
    assert "valid wrong bit" in str(failure.value.code)


def test_missing_file_exits_non_zero(run_folder):
    with pytest.raises(SystemExit) as failure:
        post.main(["post", "link"])
    assert failure.value.code


def test_missing_vector_exits_non_zero(run_folder):
    write_wrdata(run_folder / "wake.dat", wake_waves([0, 0, 0, 0]), ["clk", "sleep", "data", "valid", "err"])
    with pytest.raises(SystemExit) as failure:
        post.main(["post", "wake"])
    assert "no vector sensor" in str(failure.value.code)

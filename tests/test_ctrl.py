import os
import shutil
import subprocess

import pytest

from scripts.ctrl import CtrlError, read_bench, read_reset, run_bench, run_reset

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SYNC_CLEAR = os.path.join(ROOT, "tests/cases/ctrl/sync_clear.patch")

BENCH_OUTPUT = """rx_ctrl_tb: 63250.5 ns: valid is 1, expected 0
rx_ctrl_tb: 63300.5 ns: fast lasted 98.0 ns
failures = 7
cycles = 3233
fast_min_ns = 98
rx_ctrl_tb.sv:480: $finish called at 434269000 (1ps)
"""

RESET_OUTPUT = """rx_ctrl_reset_tb: rst_n schedule 3, sleep schedule 0, clock 0: preset is x at 0.5 ns
reset_unknowns = 12
cases = 300
"""


def test_known_bench_output():
    assert read_bench(BENCH_OUTPUT) == {"failures": 7, "cycles": 3233, "fast_min_ns": 98.0}


def test_known_reset_output():
    assert read_reset(RESET_OUTPUT) == {"reset_unknowns": 12, "cases": 300}


@pytest.mark.parametrize("text", [
    "",
    BENCH_OUTPUT.replace("failures = 7\n", ""),
    BENCH_OUTPUT.replace("cycles = 3233\n", ""),
    BENCH_OUTPUT.replace("fast_min_ns = 98\n", ""),
    BENCH_OUTPUT.replace("failures = 7", "failures = seven"),
    BENCH_OUTPUT.replace("failures = 7", "failures = 7.5"),
    BENCH_OUTPUT.replace("failures = 7", "failures = -1"),
    BENCH_OUTPUT.replace("failures = 7", "failures = nan"),
    BENCH_OUTPUT.replace("cycles = 3233", "cycles = 0"),
    BENCH_OUTPUT + "failures = 0\n",
    BENCH_OUTPUT[:BENCH_OUTPUT.index("cycles")],
])
def test_bad_bench_output_fails(text):
    with pytest.raises(CtrlError):
        read_bench(text)


@pytest.mark.parametrize("text", [
    "",
    RESET_OUTPUT.replace("reset_unknowns = 12\n", ""),
    RESET_OUTPUT.replace("cases = 300\n", ""),
    RESET_OUTPUT.replace("reset_unknowns = 12", "reset_unknowns = 1e"),
    RESET_OUTPUT.replace("reset_unknowns = 12", "reset_unknowns = 12 outputs"),
    RESET_OUTPUT.replace("cases = 300", "cases = 0"),
    RESET_OUTPUT + "cases = 300\n",
])
def test_bad_reset_output_fails(text):
    with pytest.raises(CtrlError):
        read_reset(text)


def copy_rtl(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(os.path.join(ROOT, "rtl"), root / "rtl")
    return root


def test_bench_passes_on_the_controller(tmp_path):
    found = run_bench(ROOT, str(tmp_path))
    assert found["failures"] == 0
    assert found["cycles"] > 3000
    assert 100.0 <= found["fast_min_ns"] < 101.0


def test_reset_test_passes_on_the_controller(tmp_path):
    assert run_reset(ROOT, str(tmp_path)) == {"reset_unknowns": 0, "cases": 300}


def test_reset_test_counts_a_synchronous_clear(tmp_path):
    root = copy_rtl(tmp_path)
    subprocess.run(["patch", "-p1", "-d", str(root), "-i", SYNC_CLEAR], check=True, capture_output=True)
    found = run_reset(str(root), str(tmp_path))
    assert found["reset_unknowns"] > 0
    assert found["cases"] == 300


def test_compile_error_fails(tmp_path):
    root = copy_rtl(tmp_path)
    with open(root / "rtl/rx_ctrl.sv", "a") as handle:
        handle.write("module broken (\n")
    with pytest.raises(CtrlError):
        run_reset(str(root), str(tmp_path))


def test_unfinished_bench_fails(tmp_path):
    root = copy_rtl(tmp_path)
    bench = root / "rtl/tb/rx_ctrl_tb.sv"
    text = bench.read_text()
    assert "END_NS = 2_000_000.0" in text
    bench.write_text(text.replace("END_NS = 2_000_000.0", "END_NS = 10_000.0"))
    with pytest.raises(CtrlError):
        run_bench(str(root), str(tmp_path))

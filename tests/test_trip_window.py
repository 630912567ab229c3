"""The trip search must fail, not clamp, when a trip point lies outside its window."""
import glob
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/mikpad_rx.toml"


def run_trip(tmp_path, floor_mv, ceiling_mv):
    """The trip bench at tt through signoff, with the window moved by deck parameters.

    The returned stdout is the deck's ngspice log, and returncode is that of signoff sim.
    """
    out = tmp_path / "signoff"
    command = ["signoff", "sim", CONFIG, "trip", "--corner", "tt", "--samples", "0", "-j", "1",
               "--at", f"trip_floor_mv={floor_mv}", "--at", f"trip_ceiling_mv={ceiling_mv}", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    logs = glob.glob(str(out / "spec" / "trip" / "*" / "run.log"))
    if len(logs) != 1:
        pytest.fail(f"signoff sim ran {len(logs)} trip decks, not one:\n{done.stdout}{done.stderr}")
    with open(logs[0]) as handle:
        log = handle.read()
    return subprocess.CompletedProcess(command, done.returncode, log, done.stdout + done.stderr)


@pytest.mark.parametrize("floor_mv, ceiling_mv", [(20, 30), (70, 80)])
def test_trip_outside_window_fails(tmp_path, floor_mv, ceiling_mv):
    result = run_trip(tmp_path, floor_mv, ceiling_mv)
    assert result.returncode != 0
    assert "outside the" in result.stdout
    assert "trip_up_mv =" not in result.stdout
    assert "trip_dn_mv =" not in result.stdout

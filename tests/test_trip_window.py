"""The trip search must fail, not clamp, when a trip point lies outside its window."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_trip(tmp_path, floor_mv, ceiling_mv):
    header = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "corner.py"), "tt"],
                            check=True, capture_output=True, text=True).stdout
    with open(os.path.join(ROOT, "benches", "trip.sp")) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    lines.insert(1, header)
    deck = "\n".join(lines)
    deck = deck.replace(".param trip_floor_mv=20", f".param trip_floor_mv={floor_mv}")
    deck = deck.replace(".param trip_ceiling_mv=80", f".param trip_ceiling_mv={ceiling_mv}")
    path = tmp_path / "trip.sp"
    path.write_text(deck)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=600)


@pytest.mark.parametrize("floor_mv, ceiling_mv", [(20, 30), (70, 80)])
def test_trip_outside_window_fails(tmp_path, floor_mv, ceiling_mv):
    result = run_trip(tmp_path, floor_mv, ceiling_mv)
    assert result.returncode != 0
    assert "outside the" in result.stdout
    assert "trip_up_mv =" not in result.stdout
    assert "trip_dn_mv =" not in result.stdout

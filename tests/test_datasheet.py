import os
import shutil
import time

import pytest

from scripts.datasheet import (DatasheetError, covered, fresh, link_span, netlist_of, newest_source, read_trip,
                               read_waves, read_window, run_title, trip_plan, trip_spread, wake_span, LINK_WAVES,
                               WAKE_WAVES)
from mikpad import timing

CASES = "tests/cases/datasheet"
NEVER = (0.0, "no source")
CORNERS = ("tt", "ss_cold")
SUPPLIES = (1.62, 1.98)


@pytest.fixture
def cases(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path / "cases"


def trip_folder(cases, name):
    return cases / "trip" / "spec" / "trip" / name


def test_trip_plan_of_the_specification():
    assert trip_plan("signoff/mikpad_rx.limits.toml") == (("tt", "ss_cold", "ff_hot"), (1.62, 1.98), 30)


def test_trip_points_per_corner_and_supply():
    groups, folders = read_trip(f"{CASES}/trip", CORNERS, SUPPLIES, 3, NEVER)
    assert len(folders) == 12
    assert sorted(up for _, up, _ in groups[("tt", 1.98)]) == [55, 60, 65]
    assert sorted(dn for _, _, dn in groups[("ss_cold", 1.62)]) == [38, 39, 40]
    spread = trip_spread(groups)
    assert spread[("tt", 1.62)] == {"up": (42, 36, 48), "dn": (46, 43, 49)}
    assert spread[("tt", 1.98)] == {"up": (60, 45, 75), "dn": (52, 46, 58)}
    assert spread[("ss_cold", 1.62)] == {"up": (33, 24, 42), "dn": (39, 36, 42)}
    assert spread[("ss_cold", 1.98)] == {"up": (59, 56, 62), "dn": (63, 57, 69)}


def test_trip_takes_only_the_corners_asked_for():
    groups, folders = read_trip(f"{CASES}/trip", ("ss_cold",), SUPPLIES, 3, NEVER)
    assert set(groups) == {("ss_cold", 1.62), ("ss_cold", 1.98)}
    assert len(folders) == 6


def test_trip_missing_sample_fails(cases):
    shutil.rmtree(trip_folder(cases, "ss_cold_vdd_1.98_sample_2"))
    with pytest.raises(DatasheetError, match="2 samples at ss_cold 1.98 V"):
        read_trip(cases / "trip", CORNERS, SUPPLIES, 3, NEVER)


def test_trip_missing_corner_fails():
    with pytest.raises(DatasheetError, match="0 samples at ff_hot"):
        read_trip(f"{CASES}/trip", ("tt", "ff_hot"), SUPPLIES, 3, NEVER)


def test_trip_missing_bench_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        read_trip(tmp_path, CORNERS, SUPPLIES, 3, NEVER)


@pytest.mark.parametrize("old, new", [
    ("trip_up_mv = 42\n", ""),
    ("trip_up_mv = 42", "trip_up_mv = 4z"),
    ("trip_dn_mv = 46", "trip_dn_mv = nan"),
    ("trip_dn_mv = 46\n", "trip_dn_mv = 46\ntrip_dn_mv = 46\n"),
])
def test_trip_garbled_log_fails(cases, old, new):
    log = trip_folder(cases, "tt_vdd_1.62_sample_2") / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    with pytest.raises(DatasheetError, match="sample_2/run.log"):
        read_trip(cases / "trip", CORNERS, SUPPLIES, 3, NEVER)


def test_trip_empty_log_fails(cases):
    (trip_folder(cases, "tt_vdd_1.98_sample_1") / "run.log").write_text("")
    with pytest.raises(DatasheetError, match="empty"):
        read_trip(cases / "trip", CORNERS, SUPPLIES, 3, NEVER)


def test_trip_folder_and_deck_disagree(cases):
    deck = trip_folder(cases, "tt_vdd_1.62_sample_3") / "run.sp"
    deck.write_text(deck.read_text().replace("1.62 V", "1.98 V"))
    with pytest.raises(DatasheetError, match="another corner or supply"):
        read_trip(cases / "trip", CORNERS, SUPPLIES, 3, NEVER)


def test_trip_unknown_folder_fails(cases):
    os.mkdir(trip_folder(cases, "tt_step_mv_75"))
    with pytest.raises(DatasheetError, match="not a trip run"):
        read_trip(cases / "trip", CORNERS, SUPPLIES, 3, NEVER)


def test_trip_stale_log_fails():
    with pytest.raises(DatasheetError, match="stale"):
        read_trip(f"{CASES}/trip", CORNERS, SUPPLIES, 3, (time.time() + 1000, "circuits/rx_slice.spice"))


def test_window_ranges():
    rows, found, netlist = read_window(f"{CASES}/window/window.csv", NEVER)
    assert len(rows) == 10
    assert {corner: (window["earliest"], window["latest"]) for corner, window in found.items()} == {
        "tt": (40, 1), "ss_cold": (36, 2)}
    assert found["ss_cold"]["worst_delay_ns"] == 4.51
    assert netlist == "extracted slice"


def test_window_with_no_right_lead_fails(cases):
    table = cases / "window" / "window.csv"
    lines = [line for line in table.read_text().splitlines() if not line.startswith("tt,") or ",48," in line]
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="no lead with every decision right at tt"):
        read_window(table, NEVER)


def test_window_garbled_fails(cases):
    table = cases / "window" / "window.csv"
    table.write_text(table.read_text().replace("tt,30,right", "tt,30,rigth"))
    with pytest.raises(DatasheetError, match="rigth"):
        read_window(table, NEVER)


def test_window_without_run_folders_fails(cases):
    shutil.rmtree(cases / "window" / "tt")
    with pytest.raises(DatasheetError, match="netlist"):
        read_window(cases / "window" / "window.csv", NEVER)


def test_window_missing_or_stale_fails(cases):
    with pytest.raises(DatasheetError, match="missing"):
        read_window(cases / "window" / "absent.csv", NEVER)
    with pytest.raises(DatasheetError, match="older than benches/slice_step.sp"):
        read_window(cases / "window" / "window.csv", (time.time() + 1000, "benches/slice_step.sp"))


def test_wake_release_to_first_valid():
    path, waves, vdd, netlist = read_waves(f"{CASES}/wake", "wake", "tt", WAKE_WAVES, NEVER)
    assert (vdd, netlist) == (1.8, "extracted slice")
    release, first_valid = wake_span(waves, vdd)
    assert release == pytest.approx(60e-9, abs=1e-12)
    assert first_valid == pytest.approx(400.5e-9, abs=1e-12)


def test_link_span_of_a_lone_one():
    assert link_span([0, 0, 1, 0, 1, 1]) == pytest.approx((timing.rise(5) - 25e-9, timing.rise(7) + 5e-9), abs=1e-15)
    start, stop = link_span()
    assert start == pytest.approx(725e-9) and stop == pytest.approx(955e-9)
    with pytest.raises(DatasheetError):
        link_span([0, 1, 1, 0, 0])


def test_link_waves_cover_the_span():
    path, waves, vdd, netlist = read_waves(f"{CASES}/link", "link", "tt", LINK_WAVES, NEVER)
    covered(waves, *link_span(), path)
    with pytest.raises(DatasheetError, match="not 900 to 1100 ns"):
        covered(waves, 900e-9, 1100e-9, path)


@pytest.mark.parametrize("change", ["empty", "garbled", "column", "missing", "stale"])
def test_bad_waves_fail(cases, change):
    path = cases / "link" / "spec" / "link" / "tt" / "link.dat"
    newest = NEVER
    if change == "empty":
        path.write_text("")
    elif change == "garbled":
        path.write_text(path.read_text().replace("1.000000e-08", "1.0000OOe-08", 1))
    elif change == "column":
        path.write_text(path.read_text().replace("v(valid)", "v(ready)"))
    elif change == "missing":
        path.unlink()
    else:
        newest = (time.time() + 1000, "rtl/rx_ctrl.sv")
    with pytest.raises(DatasheetError):
        read_waves(cases / "link", "link", "tt", LINK_WAVES, newest)


def test_waves_at_another_corner_fail(cases):
    deck = cases / "wake" / "spec" / "wake" / "tt" / "run.sp"
    deck.write_text("* run at ss, 1.62 V, -40 C, res high, cap high\n")
    with pytest.raises(DatasheetError, match="ran at ss_cold"):
        read_waves(cases / "wake", "wake", "tt", WAKE_WAVES, NEVER)


def test_netlist_kinds(cases):
    extracted = trip_folder(cases, "tt_vdd_1.62_sample_1")
    schematic = trip_folder(cases, "tt_vdd_1.62_sample_2")
    (schematic / "cells.spice").write_text("* The cells of bench trip\n* rx_slice\n.subckt rx_slice vdda\n.ends\n")
    assert netlist_of([extracted]) == "extracted slice"
    assert netlist_of([schematic]) == "schematic"
    with pytest.raises(DatasheetError, match="mix"):
        netlist_of([extracted, schematic])
    (extracted / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="missing"):
        netlist_of([extracted])


def test_run_title_garbled(cases):
    deck = trip_folder(cases, "tt_vdd_1.62_sample_1") / "run.sp"
    deck.write_text("* run somewhere\n")
    with pytest.raises(DatasheetError, match="corner it ran at"):
        run_title(deck.parent)


def test_newest_source_and_staleness(tmp_path):
    for name in ("circuits/ladder.spice", "benches/trip.sp", "signoff/mikpad_rx.toml", "build/layout/rx_slice.gds"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("x\n")
        os.utime(tmp_path / name, (1000, 1000))
    os.utime(tmp_path / "benches/trip.sp", (3000, 3000))
    newest = newest_source(str(tmp_path))
    assert newest == (3000, str(tmp_path / "benches/trip.sp"))

    run = tmp_path / "run.log"
    run.write_text("trip_up_mv = 40\n")
    os.utime(run, (2000, 2000))
    with pytest.raises(DatasheetError, match="older than .*benches/trip.sp"):
        fresh(str(run), newest)
    os.utime(run, (4000, 4000))
    assert fresh(str(run), newest) == str(run)

    (tmp_path / "build/layout/rx_slice.gds").unlink()
    with pytest.raises(DatasheetError, match="no source build/layout/rx_slice.gds"):
        newest_source(str(tmp_path))


@pytest.mark.parametrize("title, corner, vdd", [
    ("* run at tt, 1.62 V, 27 C", "tt", 1.62),
    ("* run at ss, 1.98 V, -40 C, res high, cap high", "ss_cold", 1.98),
    ("* run at ff, 1.62 V, 85 C, res low, cap low", "ff_hot", 1.62),
])
def test_run_title_names_the_corner_that_signoff_wrote(tmp_path, title, corner, vdd):
    (tmp_path / "run.sp").write_text(title + "\n.end\n")
    assert run_title(tmp_path) == (corner, vdd)


@pytest.mark.parametrize("title", ["* run at ff, 1.98 V, 85 C, res high, cap high", "* run at ss, 1.62 V, 85 C, res high, cap high",
                                   "* run at ff_hot, 1.98 V, 85 C", "run at tt, 1.8 V, 27 C"])
def test_run_title_at_no_corner_of_the_specification_fails(tmp_path, title):
    (tmp_path / "run.sp").write_text(title + "\n.end\n")
    with pytest.raises(DatasheetError):
        run_title(tmp_path)

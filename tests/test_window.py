import pytest

from scripts.window import DECISIONS, WindowError, parse_log, read_rows, windows

CASES = "tests/cases"


def read_case(name):
    with open(f"{CASES}/{name}") as handle:
        return handle.read()


def test_known_windows():
    found = windows(read_rows(f"{CASES}/window_good.csv"))
    assert found["tt"] == {"earliest": 40, "latest": 10, "holes": [20], "worst_delay_ns": 1.21}
    assert found["ss_cold"] == {"earliest": 36, "latest": 2, "holes": [], "worst_delay_ns": 2.9}
    assert found["ff_hot"] is None


def test_limits_do_not_follow_row_order():
    rows = [{"corner": "tt", "lead_ns": 5.0, "right": True, "decision_ns": 2.0},
            {"corner": "tt", "lead_ns": 9.0, "right": True, "decision_ns": 1.0},
            {"corner": "tt", "lead_ns": 12.0, "right": False, "decision_ns": 300.0}]
    for order in (rows, rows[::-1]):
        assert windows(order)["tt"] == {"earliest": 9.0, "latest": 5.0, "holes": [], "worst_delay_ns": 2.0}


def test_finished_run():
    decisions, errors, delay, missing = parse_log(read_case("window_lead25.log"))
    assert set(decisions.values()) == {"right"}
    assert (errors, delay, missing) == (0, 1.17026, 0)


def test_run_stopped_by_missed_steps():
    decisions, errors, delay, missing = parse_log(read_case("window_lead48.log"), exit_code=1)
    wrong = [name for name in DECISIONS if decisions[name] == "wrong"]
    assert wrong == ["up_250ns", "down_350ns", "up_550ns", "down_750ns"]
    assert (errors, delay, missing) == (8, None, 4)


GOOD = read_case("window_lead25.log")
STOPPED = read_case("window_lead48.log")


@pytest.mark.parametrize("text, exit_code", [
    ("", 0),
    (GOOD.replace("step_errors = 0\n", ""), 0),
    (GOOD.replace("decision_ns = 1.17026", "decision_ns = nan"), 0),
    (GOOD.replace("step_errors = 0", "step_errors = 1"), 0),
    (GOOD.replace("up_held             =  5.751566e-06\n", ""), 0),
    (GOOD.replace("dn_level            =  2.880279e-04", "dn_level            =  2.88O279e-04"), 0),
    (GOOD + "edge x: up 1 dn 0, expected 1\n", 0),
    (GOOD, 1),
    (STOPPED, 0),
    (STOPPED.replace("slice_step: 4 measures", "slice_step: 3 measures"), 1),
    (STOPPED.replace("edge 5: up 0.000202047 dn 0.000202064, expected -1\n", "")
            .replace("edge 5: held up 2.6165E-07 dn 2.58797E-07, expected -1\n", ""), 1),
    (STOPPED + "step_errors = 8\n", 1),
])
def test_bad_log_fails(text, exit_code):
    with pytest.raises(WindowError):
        parse_log(text, exit_code)


def test_bad_cases_fail():
    for name in ("window_garbled.csv", "no_such_file.csv"):
        with pytest.raises(WindowError):
            read_rows(f"{CASES}/{name}")


@pytest.mark.parametrize("old, new", [
    ("tt,30,right", "tt,thirty,right"),
    ("tt,30,right,right", "tt,30,rihgt,right"),
    ("tt,30,right,right,right,right,right,right,right,0,1.1699,0", "tt,30,right,right,right,right,right,right,right,0"),
    ("tt,30,right,right,right,right,right,right,right,0,1.1699,0", "tt,40,right,right,right,right,right,right,right,0,1.1699,0"),
    ("tt,30,right,right,right,right,right,right,right,0,1.1699,0", "tt,30,right,right,right,right,right,right,right,2,1.1699,0"),
    ("tt,30,right,right,right,right,right,right,right,0,1.1699,0", "tt,30,right,right,right,right,right,right,right,0,,0"),
    ("corner,lead_ns", "corner,lead"),
])
def test_garbled_table_fails(tmp_path, old, new):
    text = read_case("window_good.csv")
    assert old in text
    path = tmp_path / "window.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(WindowError):
        read_rows(str(path))


def test_table_without_rows_fails(tmp_path):
    path = tmp_path / "window.csv"
    path.write_text(read_case("window_good.csv").splitlines()[0] + "\n")
    with pytest.raises(WindowError):
        read_rows(str(path))

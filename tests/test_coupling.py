import pytest

from scripts.coupling import CouplingError, extracted_cells, pad_step_mv, parse_figures, solve_capacitance

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
clock_edge          =  2.501542e-07
pad_before          =  9.005430e-01
rise_mv = 103.757
fall_mv = -103.599
pre_max_v = 0.000229936
"""


def test_known_divider():
    # 14 fF onto 186 fF gives 1.6 V x 14/200 = 112 mV, and 24 fF would give 1.6 V x 24/210
    assert solve_capacitance(14e-15, 112.0, 112.0) == pytest.approx(14e-15)
    assert solve_capacitance(14e-15, 112.0, 1600 * 24 / 210) == pytest.approx(24e-15)
    assert solve_capacitance(14e-15, 112.0, 56.0) == pytest.approx(186e-15 * 56 / 1544)


def test_larger_step_needs_larger_capacitor():
    assert solve_capacitance(10e-15, 75.0, 100.0) > 10e-15
    assert solve_capacitance(10e-15, 100.0, 75.0) < 10e-15


@pytest.mark.parametrize("step", [0.0, -5.0, 1600.0, 2000.0])
def test_impossible_step_fails(step):
    with pytest.raises(CouplingError):
        solve_capacitance(14e-15, step, 100.0)


def test_reads_figures():
    figures = parse_figures(LOG)
    assert figures == {"rise_mv": 103.757, "fall_mv": -103.599, "pre_max_v": 0.000229936}
    assert pad_step_mv(figures, 1.8) == pytest.approx(103.678)


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("fall_mv = -103.599\n", ""),
    LOG.replace("rise_mv = 103.757", "rise_mv = 103.7.57"),
    LOG.replace("rise_mv = 103.757", "rise_mv = nan"),
    LOG.replace("pre_max_v = 0.000229936", "pre_max_v ="),
    "coupling: 1 measures found nothing\n",
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(CouplingError):
        parse_figures(text)


@pytest.mark.parametrize("rise, fall", [(-100.0, 100.0), (100.0, 100.0), (-100.0, -100.0)])
def test_wrong_sign_fails(rise, fall):
    with pytest.raises(CouplingError):
        pad_step_mv({"rise_mv": rise, "fall_mv": fall, "pre_max_v": 0.0}, 1.8)


def test_pad_not_floating_fails():
    with pytest.raises(CouplingError):
        pad_step_mv({"rise_mv": 100.0, "fall_mv": -100.0, "pre_max_v": 1.2}, 1.8)


def test_names_extracted_cells():
    schematic = "* The cells of bench coupling\n.subckt ladder vdda vssa pd fast vhi vmid vlo\n.ends ladder\n"
    extracted = "* slice_core, extracted by Magic\n.subckt slice_core vdda vssa pad\n.ends slice_core\n"
    assert extracted_cells(schematic) == []
    assert extracted_cells(extracted + schematic) == ["slice_core"]

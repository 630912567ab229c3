import os

import pytest

from scripts.variants import (TECH, VariantError, cap_figures, capacitance_tables, extremes, floating_name,
                              magic_script, plate_estimates, same_elements, spice_number, trip_figures,
                              variant_netlist, within)

CASES = "tests/cases"
UNIT = 0.004999999888241291


def read_case(name):
    with open(f"{CASES}/{name}") as handle:
        return handle.read()


TECH_TEXT = read_case("variants_tech.txt")
TRIP = read_case("variants_trip.log")
OUTSIDE = read_case("variants_trip_outside.log")
CAP = read_case("variants_cap.log")
NAMED = read_case("variants_named.spice")
FLAT = read_case("variants_flat.spice")
FLAT_HRHC = read_case("variants_flat_hrhc.spice")


def test_known_tables():
    assert capacitance_tables(TECH_TEXT) == {"default": (68.33, 82.82), "hrhc": (115.0, 109.69), "lrlc": (48.7, 70.26)}


def test_kit_tables():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's Magic technology file cannot be read"
    with open(os.path.join(os.environ["PDK_ROOT"], TECH)) as handle:
        tables = capacitance_tables(handle.read())
    assert tables == {"default": (68.33, 82.82), "hrhc": (115.0, 109.69), "lrlc": (48.7, 70.26)}


@pytest.mark.parametrize("old, new", [
    (" defaultsideoverlap allm5 metal5 allm4 metal4 70.26\n", ""),
    (" defaultoverlap     allm5 metal5 allm4 metal4 68.33\n",
     " defaultoverlap     allm5 metal5 allm4 metal4 68.33\n defaultoverlap     allm5 metal5 allm4 metal4 68.33\n"),
    ("metal4 115.0", "metal4 1l5.0"),
    ("metal4 109.69", "metal4 109.69 2"),
    ("variants (hrhc),(lrhc)", "variants (hrhc),(lhrc)"),
    (" style ngspice variants", " style spice variants"),
])
def test_garbled_tables_fail(old, new):
    assert TECH_TEXT.count(old) == 1
    with pytest.raises(VariantError):
        capacitance_tables(TECH_TEXT.replace(old, new))


def test_plate_follows_the_tables():
    plates = plate_estimates({"default": (68.33, 82.82), "hrhc": (115.0, 109.69), "lrlc": (48.7, 70.26)})
    assert plates["default"] == pytest.approx(173)
    assert plates["hrhc"] == pytest.approx(157 * 115.0 / 68.33 + 16 * 109.69 / 82.82)
    assert plates["lrlc"] == pytest.approx(125.470, abs=1e-3)


def test_spice_numbers():
    assert spice_number("0.0063p") == pytest.approx(6.3e-15)
    assert spice_number("2.5f") == pytest.approx(2.5e-15)
    assert spice_number("1e15") == 1e15
    assert spice_number("3meg") == 3e6
    for text in ("", "f", "1..2f", "abc"):
        with pytest.raises(VariantError):
            spice_number(text)


def test_floating_metal_is_named_by_its_place():
    assert floating_name("a_2410_6954#", UNIT) == "net_12_05_34_77"
    assert floating_name("w_n100_20#", UNIT) == "well_n0_5_0_1"
    with pytest.raises(VariantError):
        floating_name("label3x", UNIT)


def test_default_style_gives_the_reference():
    text, farads = variant_netlist(NAMED, FLAT, FLAT, UNIT, "ngspice()")
    assert same_elements(text, NAMED)
    assert farads == pytest.approx(9.7e-15)


def test_variant_capacitors_replace_the_reference():
    text, farads = variant_netlist(NAMED, FLAT, FLAT_HRHC, UNIT, "ngspice(hrhc)")
    lines = text.splitlines()
    assert lines[0] == "* rx_slice, extracted by Magic in ngspice(hrhc)"
    assert lines[1] == ".subckt rx_slice vdda vssa pad"
    assert [line for line in lines if line.startswith(("Cw", "Rfloat"))] == [
        "Cw0 net_12_05_34_77 vssa 4.8e-15", "Cw1 out pad 1.5e-16", "Cw2 out vssa 3.9e-15", "Cw3 pad vdda 2e-17",
        "Cw4 pad vssa 6.3e-15", "Rfloat0 net_12_05_34_77 0 1e15"]
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["X0", "X1"]
    assert text.endswith("\nRfloat0 net_12_05_34_77 0 1e15\n.ends rx_slice\n")
    assert farads == pytest.approx(15.17e-15)


@pytest.mark.parametrize("named, default, variant", [
    (NAMED.replace("X1 out pad vdda", "X1 other pad vdda"), FLAT, FLAT),
    (NAMED.replace("w=2 l=0.15", "w=3 l=0.15"), FLAT, FLAT),
    (NAMED.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"), FLAT, FLAT),
    (NAMED.replace("X1 out pad vdda vdda sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15\n", ""), FLAT, FLAT),
    (NAMED, FLAT, FLAT_HRHC.replace("X1 a_10_20# label2x", "X1 a_10_20# label1x")),
    (NAMED, FLAT, FLAT_HRHC.replace("C0 a_10_20# label2x 0.15f", "C0 strange label2x 0.15f")),
    (NAMED, FLAT, FLAT_HRHC.replace("C0 a_10_20# label2x 0.15f", "C0 a_10_20# label2x")),
    (NAMED, FLAT, FLAT_HRHC.replace("0.15f", "O.15f")),
    (NAMED.replace(".subckt rx_slice", ".subckt other"), FLAT, FLAT),
])
def test_mismatched_netlists_fail(named, default, variant):
    with pytest.raises(VariantError):
        variant_netlist(named, default, variant, UNIT, "ngspice(hrhc)")


def test_magic_script_selects_the_style():
    script = 'drc off\ngds read "/old/flat.gds"\nload "flat"\nextract do local\nextract all\next2spice -o flat.spice\n'
    changed = magic_script(script, "/new/flat.gds", "ngspice(lrlc)")
    assert changed == ('drc off\ngds read "/new/flat.gds"\nload "flat"\nextract style ngspice(lrlc)\nextract do local\n'
                       'extract all\next2spice -o flat.spice\n')
    for broken in (script.replace("extract all\n", ""), script + 'gds read "/other.gds"\n'):
        with pytest.raises(VariantError):
            magic_script(broken, "/new/flat.gds", "ngspice(lrlc)")


def test_known_trip():
    assert trip_figures(TRIP, 0) == {"trip_up_mv": 46.7837, "trip_dn_mv": 70.9236, "kick_difference_mv": -0.298}


def test_trip_outside_the_search_is_a_result():
    assert trip_figures(OUTSIDE, 1) == {"trip_up_mv": None, "trip_dn_mv": None, "kick_difference_mv": None}


@pytest.mark.parametrize("text, exit_code", [
    ("", 0),
    (TRIP, 1),
    (OUTSIDE, 0),
    (OUTSIDE + "trip_up_mv = 46.7\n", 1),
    (TRIP.replace("trip_dn_mv = 70.9236\n", ""), 0),
    (TRIP.replace("kick_difference_mv = -0.298", "kick_difference_mv = nan"), 0),
    (TRIP.replace("trip_up_mv = 46.7837", "trip_up_mv = 46.78.37"), 0),
    (TRIP + "trip_up_mv = 46.7837\n", 0),
    (OUTSIDE.replace("a trip point lies outside the 20 to 80 mV window", "the search did not close in 16 runs"), 1),
    (OUTSIDE.replace("a trip point lies outside the 20 to 80 mV window", "1 measures found nothing in run 3"), 1),
])
def test_bad_trip_log_fails(text, exit_code):
    with pytest.raises(VariantError):
        trip_figures(text, exit_code)


def test_known_capacitances():
    assert cap_figures(CAP, 0) == {"pad_ff": 229.058, "ref_hi_ff": 169.328, "ref_lo_ff": 169.379}


@pytest.mark.parametrize("text, exit_code", [
    (CAP, 1),
    (CAP.replace("ref_lo_ff = 169.379\n", ""), 0),
    (CAP.replace("pad_ff = 229.058", "pad_ff = -229.058"), 0),
    (CAP.replace("ref_hi_ff = 169.328", "ref_hi_ff = 169,328"), 0),
])
def test_bad_cap_log_fails(text, exit_code):
    with pytest.raises(VariantError):
        cap_figures(text, exit_code)


ROWS = [
    {"variant": "default", "vdd": 1.62, "trip_up_mv": 35.2, "trip_dn_mv": 61.3},
    {"variant": "hrhc", "vdd": 1.98, "trip_up_mv": 46.8, "trip_dn_mv": 70.9},
    {"variant": "lrlc", "vdd": 1.62, "trip_up_mv": None, "trip_dn_mv": None},
    {"variant": "lrlc", "vdd": 1.98, "trip_up_mv": 24.9, "trip_dn_mv": 52.0},
]


def test_extremes_do_not_follow_row_order():
    for order in (ROWS, ROWS[::-1]):
        assert extremes(order) == ((24.9, "lrlc", 1.98, "up"), (70.9, "hrhc", 1.98, "dn"))
    assert extremes(ROWS[2:3]) == (None, None)


def test_within_the_limits():
    assert [within(row, (25, 75)) for row in ROWS] == [True, True, False, False]
    assert within({"trip_up_mv": 25, "trip_dn_mv": 75}, (25, 75))

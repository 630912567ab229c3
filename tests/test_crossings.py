import re

import pytest

from scripts.crossings import BLOCKS, CrossingError, figures, misses, block_deck

LADDER_LOG = """missed: wake-up at 150 ns
missed: vmid residual
wake_error_100_mv = 0.5848
wake_error_150_mv = 29.0661
vmid_residual_mv = 5.4483
failures = 2
"""


def test_reads_figures():
    assert figures(LADDER_LOG, {"failures": 0}) == {"failures": 2.0}
    assert figures("step_errors = 0\ndelay_ns = 6.29191\n", {"step_errors": 0, "delay_ns": 8}) == {
        "step_errors": 0.0, "delay_ns": 6.29191}


@pytest.mark.parametrize("text", [
    "",
    LADDER_LOG.replace("failures = 2\n", ""),
    LADDER_LOG + "failures = 0\n",
    LADDER_LOG.replace("failures = 2", "failures = two"),
    LADDER_LOG.replace("failures = 2", "failures = nan"),
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(CrossingError):
        figures(text, {"failures": 0})


def test_misses_carry_their_figures():
    assert misses(LADDER_LOG, BLOCKS["ladder"][2]) == [
        "missed: wake-up at 150 ns (wake_error_150_mv = 29.0661)",
        "missed: vmid residual (vmid_residual_mv = 5.4483)"]


@pytest.mark.parametrize("block", ["ladder", "strongarm", "and_tree"])
def test_testbench_reads_its_own_corner(block):
    text = block_deck(block, BLOCKS[block][0], "/tmp/run/corner.spice")
    includes = re.findall(r"^\.include (\S+)", text, flags=re.MULTILINE)
    assert includes[0] == "/tmp/run/corner.spice"
    assert all(path.startswith("/") for path in includes)
    assert "build/blocks" not in text


def test_drawn_block_runs_its_extracted_netlist():
    text = block_deck("ladder", BLOCKS["ladder"][0], "/tmp/run/corner.spice", "/tmp/extracted/ladder.spice")
    includes = re.findall(r"^\.include (\S+)", text, flags=re.MULTILINE)
    assert "/tmp/extracted/ladder.spice" in includes
    assert not any(path.endswith("circuits/ladder.spice") for path in includes)


def test_drawn_block_needs_its_schematic_include():
    with pytest.raises(CrossingError):
        block_deck("strongarm", BLOCKS["ladder"][0], "/tmp/run/corner.spice", "/tmp/extracted/strongarm.spice")


def test_macro_run_needs_its_pad_step():
    names = ["step_errors", "delay_ns", "pad_step_mv"]
    assert figures("step_errors = 0\ndelay_ns = 6.2\npad_step_mv = 101.5\n", names)["pad_step_mv"] == 101.5
    with pytest.raises(CrossingError):
        figures("step_errors = 0\ndelay_ns = 6.2\n", names)


def test_crossings_list_the_drawn_cells_of_the_models_configuration():
    import os
    import tomllib

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    def drawn(path):
        with open(os.path.join(root, path), "rb") as handle:
            config = tomllib.load(handle)
        return config["library"]["cells"], {cell["name"]: cell["layout"] for cell in config.get("cell", [])}

    assert drawn("benches/crossings/macro_passives.toml") == drawn("signoff/mikpad_rx.toml")
    cells, layouts = drawn("signoff/mikpad_rx.toml")
    assert set(cells) == set(layouts) == {"rx_slice", "rx_macro"}

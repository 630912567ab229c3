#!/usr/bin/env python3
"""The pad budget of the drawn macro, read from its extraction and one slice's."""
import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from mikpad import wiring  # noqa: E402


def extracted(config, cell):
    result = subprocess.run(["signoff", "extract", config, cell], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"budget: signoff extract {config} {cell} failed:\n{result.stdout}{result.stderr}")
    with open(os.path.join(ROOT, "build/extracted", cell + ".spice")) as handle:
        return wiring.capacitors(handle.read())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        single = extracted("signoff/rx_slice.toml", "rx_slice")
        macro = extracted("signoff/rx_macro.toml", "rx_macro")
        figures = wiring.pad_budget(macro, single)
    except wiring.WiringError as error:
        sys.exit(f"budget: {error}")
    print(f"slice_pad_wiring_ff = {figures['slice_pad_wiring_ff']:.2f}")
    for pad in wiring.PADS:
        print(f"{pad}_plate_route_ff = {figures['plate_route_ff'][pad]:.2f}")
        print(f"{pad}_route_estimate_ff = {figures['route_ff'][pad]:.2f}")
    print(f"pad_wiring_spread_pct = {figures['pad_wiring_spread_pct']:.3f}")
    for name, value in figures["pad_pair_ff"].items():
        print(f"{name}_ff = {value:.3f}")
    print(f"worst_pair = {figures['worst_pair']}")
    print(f"pad_clocked_ff = {figures['pad_clocked_ff']:.3f}")
    print(f"worst_clocked = {figures['worst_clocked']}")


if __name__ == "__main__":
    main()

"""Figures that a deck's waveforms give, printed as 'name = value' after each run."""
import os
import sys

from mikpad import receive, timing
from mikpad.lfsr import lfsr_bits
from mikpad.waves import WaveError, read_wrdata


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return folder


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise WaveError("SIGNOFF_VDD is missing or not a number") from error


def link():
    waves = read_wrdata(os.path.join(run_folder(), "link.dat"), ["clk", "data", "valid"])
    expected = lfsr_bits(timing.LINK_BITS)
    first_fall = timing.fall(3)
    print(f"bit_errors = {receive.bit_errors(waves, expected, first_fall, supply())}")


def wake():
    waves = read_wrdata(os.path.join(run_folder(), "wake.dat"),
                        ["clk", "sleep", "sensor", "up", "data", "valid"])
    print(f"wake_ns = {receive.wake_time(waves, supply()) * 1e9:.2f}")


FIGURES = {"link": link, "wake": wake}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        sys.exit(f"usage: python3 -m mikpad.post {{{'|'.join(FIGURES)}}}")
    try:
        FIGURES[argv[1]]()
    except WaveError as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)

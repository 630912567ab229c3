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
    vdd = supply()
    waves = read_wrdata(os.path.join(run_folder(), "link.dat"), ["clk", "up", "dn", "data", "valid", "err"])
    errors = receive.bit_errors(waves, lfsr_bits(timing.LINK_BITS), timing.LINK_FIRST_FALL, vdd)
    decisions = [(when - timing.SENSOR_AFTER_RISE + timing.PERIOD, 1 if level else -1)
                 for when, level in timing.link_sensor_edges()]
    delays = receive.decision_delays(waves, decisions, vdd)
    print(f"bit_errors = {errors}")
    print(f"missed_decisions = {delays.count(None)}")
    print(f"delay_ns = {receive.worst_delay(delays) * 1e9:.3f}")


def wake():
    vdd = supply()
    waves = read_wrdata(os.path.join(run_folder(), "wake.dat"), ["clk", "sleep", "sensor", "data", "valid", "err"])
    times = receive.wake_times(waves, vdd, len(timing.WAKE_CASES))
    for case, value in zip(timing.WAKE_CASES, times):
        print(f"wake_{case.name}_ns = {value * 1e9:.2f}")
    print(f"wake_ns = {max(times) * 1e9:.2f}")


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

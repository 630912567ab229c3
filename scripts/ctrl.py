#!/usr/bin/env python3
"""Build and run the controller's self-checking bench and its reset test in Icarus."""
import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from mikpad.figures import printed  # noqa: E402
from mikpad.lfsr import lfsr_bits  # noqa: E402
from mikpad.timing import LINK_BITS  # noqa: E402

CONTROLLER = "rtl/rx_ctrl.sv"
BENCH = ("rtl/tb/rx_macro_model.sv", "rtl/tb/rx_ctrl_tb.sv")
RESET_TEST = ("rtl/tb/rx_ctrl_reset_tb.sv",)


class CtrlError(Exception):
    pass


def counts(text, names):
    found = printed(text, names, CtrlError)
    for name, value in found.items():
        if value != int(value) or value < 0:
            raise CtrlError(f"{name} is not a count: {value:g}")
    return {name: int(value) for name, value in found.items()}


def read_bench(text):
    """failures, cycles and the shortest fast window from the self-checking bench's output."""
    found = counts(text, ("failures", "cycles"))
    found.update(printed(text, ("fast_min_ns",), CtrlError))
    if found["cycles"] == 0:
        raise CtrlError("the bench checked no cycle")
    return found


def read_reset(text):
    """reset_unknowns and cases from the reset test's output."""
    found = counts(text, ("reset_unknowns", "cases"))
    if found["cases"] == 0:
        raise CtrlError("the reset test ran no case")
    return found


def build(root, sources, image):
    command = ["iverilog", "-g2012", "-o", image] + [os.path.join(root, path) for path in (CONTROLLER,) + sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CtrlError(f"iverilog failed on {sources[-1]}:\n{result.stdout}{result.stderr}")


def simulate(image, work, log, plusargs=()):
    result = subprocess.run(["vvp", "-n", image, *plusargs], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CtrlError(f"vvp {os.path.basename(image)} exited with {result.returncode}, see {log}:\n"
                        f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def run_bench(root, work):
    pattern = os.path.join(work, "lfsr.txt")
    with open(pattern, "w") as handle:
        handle.writelines(f"{bit}\n" for bit in lfsr_bits(LINK_BITS))
    image = os.path.join(work, "rx_ctrl_tb.vvp")
    build(root, BENCH, image)
    return read_bench(simulate(image, work, "rx_ctrl_tb.log", (f"+lfsr={pattern}",)))


def run_reset(root, work):
    image = os.path.join(work, "rx_ctrl_reset_tb.vvp")
    build(root, RESET_TEST, image)
    return read_reset(simulate(image, work, "rx_ctrl_reset_tb.log"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.getcwd(), help="project root to build from (default: here)")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.work:
        parser.error("no run folder: set SIGNOFF_DIR or give --work")
    root = os.path.abspath(args.root)
    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)

    try:
        bench = run_bench(root, work)
        reset = run_reset(root, work)
    except (CtrlError, OSError) as error:
        print(f"ctrl: {error}", file=sys.stderr)
        return 1

    if bench["failures"]:
        print(f"ctrl: {bench['failures']} failures, the first ones in {os.path.join(work, 'rx_ctrl_tb.log')}",
              file=sys.stderr)
    if reset["reset_unknowns"]:
        print(f"ctrl: {reset['reset_unknowns']} unknown outputs, the first ones in "
              f"{os.path.join(work, 'rx_ctrl_reset_tb.log')}", file=sys.stderr)

    print(f"failures = {bench['failures']}")
    print(f"cycles = {bench['cycles']}")
    print(f"fast_min_ns = {bench['fast_min_ns']:g}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    print(f"cases = {reset['cases']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

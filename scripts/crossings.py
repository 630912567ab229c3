#!/usr/bin/env python3
"""Run each block's shortest testbench once at the crossings of the specification's ranges."""
import argparse
import csv
import glob
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from mikpad.figures import printed  # noqa: E402
from mikpad.runs import prepare  # noqa: E402

MAX_JOBS = 3
PASSIVES = {"slice": "benches/crossings/slice_passives.toml", "macro": "benches/crossings/macro_passives.toml"}
SPECIFIED = {"slice": "signoff/rx_slice.toml", "macro": "signoff/mikpad_rx.toml"}

# crossing: its corner in scripts/corner.py, and the signoff corner and override that reach it
CROSSINGS = {
    "ss_hot": ("ss_cold", "temp=85"),
    "ff_cold": ("ff_hot", "temp=-40"),
    "ff_low_hot": ("ff_hot", "vdd=1.62"),
    "ss_cold_rc_low": ("ss_cold_rc_low", None),
    "ff_hot_rc_high": ("ff_hot_rc_high", None),
}

# figures behind each named miss, copied into the table
BEHIND = {
    "missed: spacing": ("spacing_hi_mv", "spacing_lo_mv", "spacing_target_mv"),
    "missed: vmid": ("vmid_error_mv",),
    "missed: supply current": ("idd_ua",),
    "missed: power-down current": ("idd_pd_na",),
    "missed: wake-up at 100 ns": ("wake_error_100_mv",),
    "missed: wake-up at 150 ns": ("wake_error_150_mv",),
    "missed: precharge settling": ("precharge_settle_mv",),
    "missed: vmid residual": ("vmid_residual_mv",),
    "FAIL rail or clk_s sag": ("clk_s_high_min", "vclk_min", "vtree_min"),
    "FAIL clock driver delay": ("clk_rise_ns", "clk_fall_ns", "clk_s_edge_ns"),
    "FAIL merge delay": ("up_delay_ns", "dn_delay_ns", "up_many_delay_ns"),
    "FAIL latch race at the falling edge": ("race_margin_ns",),
    "FAIL up not held through the falling edge": ("hold_margin_ns", "up_hold_min"),
    "FAIL glitch on a quiet output": ("glitch_max",),
    "FAIL output not held high after a decision": ("levels_min",),
    "FAIL clamp in power-down": ("clamp_max",),
    "FAIL power-down current": ("idd_pd_na",),
    "FAIL outputs after wake-up": ("wake_glitch_max", "wake_min"),
    "FAIL active power": ("power_uw",),
}

# block: testbench, figures with their maximum, and the lines that name a miss
BLOCKS = {
    "ladder": ("ladder_tb", {"failures": 0}, r"^(missed: .*|missing measures = .*|sensor step too small)$"),
    "strongarm": ("strongarm_tb", {"failures": 0}, r"^cycle \S+ (failed|missing measure)$"),
    "and_tree": ("and_tree_tb", {"failures": 0}, r"^FAIL .*$"),
    "slice": ("slice_step", {"step_errors": 0}, r"^edge .*$"),
    "macro": ("step", {"step_errors": 0, "delay_ns": 8}, r"^edge .*$"),
}

# figures printed beside the judged ones; the macro's pad step shows that its pads carry their plates
REPORTED = {"macro": ("pad_step_mv",)}

# blocks that are drawn: the configuration that extracts them and the netlist it writes
DRAWN = {"ladder": ("benches/blocks/drawn.toml", "build/extracted/ladder.spice"),
         "and_tree": ("signoff/and_tree.toml", "build/extracted/and_tree.spice")}

COLUMNS = ("block", "bench", "crossing", "process", "vdd", "temp", "res_cap", "run", "figure", "value", "limit",
           "result", "misses")


class CrossingError(Exception):
    pass


def figures(text, names):
    return printed(text, names, CrossingError)


def misses(text, pattern):
    printed = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if match:
            printed[match.group(1)] = match.group(2)
    seen = []
    for line in text.splitlines():
        line = line.strip()
        if not re.match(pattern, line) or line in seen:
            continue
        seen.append(line)
    described = []
    for line in seen:
        behind = [f"{name} = {printed[name]}" for name in BEHIND.get(line, ()) if name in printed]
        described.append(f"{line} ({', '.join(behind)})" if behind else line)
    return described


def block_deck(block, bench, header_path, extracted=None):
    with open(os.path.join(ROOT, "benches", "blocks", f"{bench}.sp")) as handle:
        text = handle.read()
    if extracted:
        schematic = f".include circuits/{block}.spice"
        if text.count(schematic) != 1:
            raise CrossingError(f"{bench}.sp does not include {schematic!r} once")
        text = text.replace(schematic, f".include {extracted}")

    # the deck reads its corner from the make block folder, which other runs share
    own = f".include build/blocks/{block}/corner.spice"
    if text.count(own) != 1:
        raise CrossingError(f"{bench}.sp does not include its corner as {own!r}")
    text = text.replace(own, f".include {header_path}")
    text = re.sub(r"^\.include circuits/", f".include {ROOT}/circuits/", text, flags=re.MULTILINE)
    if re.search(r"^\.include (?!/)", text, flags=re.MULTILINE):
        raise CrossingError(f"{bench}.sp keeps a relative include")
    return text.replace("$ROOT", ROOT)


def run_testbench(work, block, crossing):
    bench, _, _ = BLOCKS[block]
    folder = os.path.join(work, block, crossing)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    header_path = os.path.join(folder, "corner.spice")
    with open(header_path, "w") as handle:
        handle.write(corner.header(crossing))
    deck = os.path.join(folder, "run.sp")
    extracted = os.path.join(ROOT, DRAWN[block][1]) if block in DRAWN else None
    with open(deck, "w") as handle:
        handle.write(block_deck(block, bench, header_path, extracted))
    command = ["ngspice", "-b", deck]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1800)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrossingError(f"ngspice exit {result.returncode}, see {log}")
    return f"ngspice -b {os.path.relpath(deck, ROOT)}", result.stdout, log


def run_signoff(work, block, crossing):
    bench, _, _ = BLOCKS[block]
    base, override = CROSSINGS[crossing]
    config = SPECIFIED[block] if override else PASSIVES[block]
    folder = os.path.join(work, block, crossing)
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", config, bench, "--corner", base, "--samples", "0", "-j", "1"]
    if override:
        command += ["--at", override]

    # the macro's stretch row would add a second run at 75 mV
    if block == "macro":
        command += ["--at", "step_mv=100"]
    command += ["--out", os.path.relpath(folder, ROOT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "signoff.out"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    logs = glob.glob(os.path.join(folder, "spec", bench, "*", "run.log"))
    if len(logs) != 1:
        raise CrossingError(f"expected one run.log, found {len(logs)}, see {folder}/signoff.out")
    if result.returncode != 0:
        raise CrossingError(f"signoff exit {result.returncode}, see {logs[0]}")
    with open(logs[0]) as handle:
        text = handle.read()
    return " ".join(command), text, logs[0]


def measure(work, block, crossing):
    bench, limits, pattern = BLOCKS[block]
    process, vdd, temp, res, cap = corner.CORNERS[crossing]
    base = {"block": block, "bench": bench, "crossing": crossing, "process": process, "vdd": f"{vdd:g}",
            "temp": f"{temp:g}", "res_cap": f"{res}/{cap}"}
    runner = run_signoff if block in SPECIFIED else run_testbench
    try:
        command, text, log = runner(work, block, crossing)
        values = figures(text, list(limits) + list(REPORTED.get(block, ())))
    except CrossingError as error:
        raise CrossingError(f"{block} at {crossing}: {error}")
    found = misses(text, pattern)
    rows = []
    for name, limit in limits.items():
        row = dict(base, run=command, figure=name, value=f"{values[name]:g}", limit=f"max {limit:g}",
                   result="pass" if values[name] <= limit else "fail", misses="; ".join(found))
        rows.append(row)
    for name in REPORTED.get(block, ()):
        rows.append(dict(base, run=command, figure=name, value=f"{values[name]:g}", limit="reported",
                         result="reported", misses=""))
    if any(row["result"] == "pass" for row in rows if row["figure"] in ("failures", "step_errors")) and found:
        raise CrossingError(f"{block} at {crossing}: no errors counted but the log names misses, see {log}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/crossings")
    parser.add_argument("--blocks", nargs="+", default=list(BLOCKS), choices=list(BLOCKS))
    parser.add_argument("--crossings", nargs="+", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args()
    work = os.path.join(ROOT, args.work)
    table = os.path.join(work, "crossings.csv")
    prepare("crossings", args.jobs, MAX_JOBS, work, table)

    start = time.monotonic()
    for block in set(args.blocks) & set(DRAWN):
        config, _ = DRAWN[block]
        result = subprocess.run(["signoff", "extract", config, block], cwd=ROOT, capture_output=True, text=True,
                                timeout=600)
        if result.returncode != 0:
            sys.exit(f"crossings: signoff extract {config} {block} failed:\n{result.stdout}{result.stderr}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(measure, work, block, crossing) for block in args.blocks for crossing in args.crossings]
    rows, failures = [], []
    for future in futures:
        try:
            rows.extend(future.result())
        except (CrossingError, subprocess.TimeoutExpired) as error:
            failures.append(str(error))
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)

    width = max(len(block) for block in args.blocks)
    for row in rows:
        limit = "" if row["result"] == "reported" else f" ({row['limit']}) {row['result']}"
        line = f"{row['block']:<{width}}  {row['crossing']:<15} {row['figure']} = {row['value']}{limit}"
        if row["result"] == "fail" and row["misses"]:
            line += f": {row['misses']}"
        print(line)
    print(f"crossings: {len(futures)} runs, {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, "
          f"{sum(row['result'] == 'fail' for row in rows)} figures missed")
    if failures:
        for failure in failures:
            print(f"crossings: {failure}", file=sys.stderr)
        sys.exit(f"crossings: {len(failures)} runs gave no figure")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Sweep the lead of the slice_step sensor edges ahead of the judging clock edge, through signoff."""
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

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from mikpad.figures import number as read_number  # noqa: E402
CONFIG = "signoff/rx_slice.toml"
BENCH = "slice_step"
CORNERS = ("tt", "ss_cold", "ff_hot")
MAX_JOBS = 3

# rising clock edges judged by the deck and the decision it expects at each
EDGES = ((250, "up"), (350, "down"), (450, "quiet"), (550, "up"), (650, "quiet"), (750, "down"),
         (850, "quiet"))
DECISIONS = tuple(f"{want}_{edge}ns" for edge, want in EDGES)
COLUMNS = ("corner", "lead_ns") + DECISIONS + ("step_errors", "decision_ns", "missing_measures")
LEVELS = ("up_level", "dn_level", "up_held", "dn_held")


class WindowError(Exception):
    pass


def number(text, what):
    return read_number(text, what, WindowError)


def parse_log(text, exit_code=0):
    """Decisions and figures of one slice_step run, from its ngspice log.

    A wrong step decision leaves its delay measure with no edge to find, so the
    deck stops before printing its figures. Such a run is still a result when
    every level was measured and each failed measure belongs to a wrong step.
    """
    levels = {name: 0 for name in LEVELS}
    wrong_edges = set()
    wrong_lines = 0
    figures = {}
    failed_delays = []
    stopped = None

    for line in text.splitlines():
        line = line.strip()
        match = re.match(r"^([a-z_]+)\s+=\s+(\S+)(\s+at=.*)?$", line)
        if match and match.group(1) in LEVELS:
            number(match.group(2), match.group(1))
            levels[match.group(1)] += 1
            continue
        match = re.match(r"^edge (\S+): (held )?up \S+ dn \S+, expected \S+$", line)
        if match:
            index = number(match.group(1), "edge index")
            if index != int(index) or not 0 <= index < len(EDGES):
                raise WindowError(f"edge index out of range: {line!r}")
            wrong_edges.add(int(index))
            wrong_lines += 1
            continue
        if line.startswith("edge "):
            raise WindowError(f"garbled decision line: {line!r}")
        match = re.match(r"^(step_errors|decision_ns)\s*=\s*(\S+)$", line)
        if match:
            if match.group(1) in figures:
                raise WindowError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = number(match.group(2), match.group(1))
            continue
        if line.startswith("meas tran delay") and line.endswith("failed!"):
            match = re.search(r" td=(\S+) ", line)
            if not match:
                raise WindowError(f"failed delay measure without its window: {line!r}")
            edge_ns = (number(match.group(1), "delay window") + 5e-9) * 1e9
            failed_delays.append(round(edge_ns))
            continue
        match = re.match(r"^slice_step: (\S+) measures found nothing$", line)
        if match:
            stopped = int(number(match.group(1), "missing measures"))

    short = [name for name, count in levels.items() if count != len(EDGES)]
    if short:
        raise WindowError(f"expected {len(EDGES)} values of each level, got "
                          + ", ".join(f"{name} {levels[name]}" for name in short))

    decisions = {name: ("wrong" if index in wrong_edges else "right") for index, name in enumerate(DECISIONS)}
    edge_index = {edge: index for index, (edge, _) in enumerate(EDGES)}

    if stopped is None:
        if exit_code != 0:
            raise WindowError(f"run failed with exit {exit_code} and no missing measure")
        missing = [name for name in ("step_errors", "decision_ns") if name not in figures]
        if missing:
            raise WindowError(f"the deck printed no {', '.join(missing)}")
        if failed_delays:
            raise WindowError("a delay measure failed but the deck printed its figures")
        if figures["step_errors"] != wrong_lines:
            raise WindowError(f"step_errors = {figures['step_errors']:g} against {wrong_lines} wrong decision lines")
        return decisions, wrong_lines, figures["decision_ns"], 0

    if exit_code == 0:
        raise WindowError("the deck stopped on missing measures but the run passed")
    if figures:
        raise WindowError("the deck stopped on missing measures but printed figures")
    if stopped != len(failed_delays) or stopped == 0:
        raise WindowError(f"{stopped} missing measures against {len(failed_delays)} failed delay measures")
    for edge in failed_delays:
        index = edge_index.get(edge)
        if index is None or EDGES[index][1] == "quiet" or index not in wrong_edges:
            raise WindowError(f"delay measure failed at {edge} ns, where no step was judged wrong")
    return decisions, wrong_lines, None, stopped


def format_row(corner, lead, decisions, step_errors, decision_ns, missing):
    row = {"corner": corner, "lead_ns": f"{lead:g}"}
    row.update(decisions)
    row["step_errors"] = str(step_errors)
    row["decision_ns"] = "" if decision_ns is None else f"{decision_ns:.4f}"
    row["missing_measures"] = str(missing)
    return row


def read_rows(path):
    """Rows of window.csv, checked cell by cell."""
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            lines = list(reader)
    except OSError as error:
        raise WindowError(f"cannot read {path}: {error}")
    if header is None or tuple(header) != COLUMNS:
        raise WindowError(f"{path}: header is not {','.join(COLUMNS)}")
    if not lines:
        raise WindowError(f"{path}: no rows")

    rows = []
    seen = set()
    for line_number, cells in enumerate(lines, start=2):
        where = f"{path}:{line_number}"
        if len(cells) != len(COLUMNS):
            raise WindowError(f"{where}: {len(cells)} cells, expected {len(COLUMNS)}")
        row = dict(zip(COLUMNS, cells))
        if not re.fullmatch(r"[a-z0-9_]+", row["corner"]):
            raise WindowError(f"{where}: bad corner {row['corner']!r}")
        lead = number(row["lead_ns"], f"{where}: lead_ns")
        if lead <= 0:
            raise WindowError(f"{where}: lead_ns must be positive")
        for name in DECISIONS:
            if row[name] not in ("right", "wrong"):
                raise WindowError(f"{where}: {name} is {row[name]!r}, not right or wrong")
        errors = number(row["step_errors"], f"{where}: step_errors")
        missing = number(row["missing_measures"], f"{where}: missing_measures")
        wrong = sum(row[name] == "wrong" for name in DECISIONS)
        if errors != int(errors) or errors < wrong or errors > 2 * wrong:
            raise WindowError(f"{where}: step_errors {row['step_errors']} against {wrong} wrong decisions")
        if missing == 0:
            number(row["decision_ns"], f"{where}: decision_ns")
        elif row["decision_ns"] != "":
            raise WindowError(f"{where}: a stopped run has no decision_ns")
        key = (row["corner"], lead)
        if key in seen:
            raise WindowError(f"{where}: {row['corner']} at {lead:g} ns appears twice")
        seen.add(key)
        rows.append({"corner": row["corner"], "lead_ns": lead,
                     "right": wrong == 0,
                     "decision_ns": None if missing else float(row["decision_ns"])})
    return rows


def windows(rows):
    """For each corner, the longest and shortest lead with every decision right, and the wrong leads between."""
    by_corner = {}
    for row in rows:
        by_corner.setdefault(row["corner"], []).append(row)
    result = {}
    for corner, entries in by_corner.items():
        right = [row["lead_ns"] for row in entries if row["right"]]
        if not right:
            result[corner] = None
            continue
        earliest, latest = max(right), min(right)
        holes = sorted(row["lead_ns"] for row in entries if not row["right"] and latest < row["lead_ns"] < earliest)
        delays = [row["decision_ns"] for row in entries if row["right"]]
        result[corner] = {"earliest": earliest, "latest": latest, "holes": holes,
                          "worst_delay_ns": max(delays)}
    return result


def report(rows):
    lines = []
    swept = {}
    for row in rows:
        swept.setdefault(row["corner"], []).append(row["lead_ns"])
    for corner, found in windows(rows).items():
        span = f"swept {max(swept[corner]):g} to {min(swept[corner]):g} ns"
        if found is None:
            lines.append(f"{corner}: no lead with every decision right ({span})")
            continue
        ends = [f"{lead:g} ns" for lead in (found["earliest"], found["latest"])
                if lead in (max(swept[corner]), min(swept[corner]))]
        if ends:
            span += ", " + " and ".join(ends) + " at the sweep's end"
        line = (f"{corner}: every decision right from {found['earliest']:g} ns (earliest edge) "
                f"to {found['latest']:g} ns (latest edge) ahead of the clock, "
                f"decision delay at most {found['worst_delay_ns']:.3f} ns ({span})")
        if found["holes"]:
            line += ", wrong inside at " + ", ".join(f"{lead:g}" for lead in found["holes"]) + " ns"
        lines.append(line)
    return "\n".join(lines)


def simulate(work, corner, lead):
    out = os.path.join(work, corner, f"lead_{lead:g}")
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
               "--at", f"lead_ns={lead:g}", "--out", out]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise WindowError(f"{corner} at {lead:g} ns timed out")
    with open(out + ".out", "w") as handle:
        handle.write(result.stdout + result.stderr)
    logs = glob.glob(os.path.join(out, "spec", BENCH, "*", "run.log"))
    if len(logs) != 1:
        raise WindowError(f"{corner} at {lead:g} ns: expected one run.log, found {len(logs)} (see {out}.out)")
    with open(logs[0]) as handle:
        text = handle.read()
    try:
        parsed = parse_log(text, result.returncode)
    except WindowError as error:
        raise WindowError(f"{corner} at {lead:g} ns: {error} (see {logs[0]})")
    return format_row(corner, lead, *parsed)


def sweep(work, corners, leads, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(corner, lead): pool.submit(simulate, work, corner, lead) for corner in corners for lead in leads}
    rows, failures = [], []
    for (corner, lead), future in futures.items():
        try:
            rows.append(future.result())
        except WindowError as error:
            failures.append(str(error))
    return rows, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/window")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--longest", type=float, default=48)
    parser.add_argument("--shortest", type=float, default=1)
    parser.add_argument("--step", type=float, default=1)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--reduce", action="store_true", help="only read the existing window.csv")
    args = parser.parse_args()
    work = os.path.join(ROOT, args.work)
    table = os.path.join(work, "window.csv")

    if not args.reduce:
        if not 1 <= args.jobs <= MAX_JOBS:
            sys.exit(f"window: --jobs must be 1 to {MAX_JOBS}")
        if args.step <= 0 or args.shortest <= 0 or args.shortest > args.longest:
            sys.exit("window: the leads must run from --longest down to a positive --shortest")
        count = int(round((args.longest - args.shortest) / args.step)) + 1
        leads = [round(args.longest - index * args.step, 6) for index in range(count)]
        os.makedirs(work, exist_ok=True)
        if os.path.exists(table):
            os.remove(table)

        start = time.monotonic()
        rows, failures = sweep(work, args.corners, leads, args.jobs)
        wall = time.monotonic() - start
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"window: {len(rows) + len(failures)} runs, {wall:.0f} s wall, "
              f"{usage.ru_utime + usage.ru_stime:.0f} s CPU")
        if failures:
            for failure in failures:
                print(f"window: {failure}", file=sys.stderr)
            sys.exit(f"window: {len(failures)} runs gave no result, so no table is written")

        with open(table, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=COLUMNS)
            writer.writeheader()
            writer.writerows(rows)

    try:
        print(report(read_rows(table)))
    except WindowError as error:
        sys.exit(f"window: {error}")


if __name__ == "__main__":
    main()

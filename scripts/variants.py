#!/usr/bin/env python3
"""Extract rx_slice in Magic's low and high capacitance variants and run the trip bench on each, through signoff."""
import argparse
import csv
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from mikpad.figures import number as read_number, printed  # noqa: E402
from mikpad.runs import prepare  # noqa: E402
CELL = "rx_slice"
PEX_CONFIG = "signoff/rx_slice.toml"
CONFIG = "benches/variants/variants.toml"
LIMITS = "signoff/mikpad_rx.limits.toml"
CAP_DECK = "benches/sizing/rx_slice_cap.sp"
TECH = "sky130A/libs.tech/magic/sky130A.tech"
STYLE = "ngspice"
VARIANTS = ("default", "hrhc", "lrlc")
SUPPLIES = (1.62, 1.98)
MAX_JOBS = 3

# the trip bench's plate estimate at the default tables, met5 over met4
PLATE_AREA_FF = 157
PLATE_FRINGE_FF = 16

# The step that the trip search applies is scaled for the default plate, so a larger plate
# needs a larger step for the same pad excursion. The search window is widened to keep the
# search going, and the trip is judged on the pad excursion that the bench prints.
SEARCH_WINDOW_MV = (5, 160)

COLUMNS = ("variant", "vdd", "plate_ff", "wiring_ff", "pad_node_ff", "ref_hi_ff", "ref_lo_ff", "ratio_hi", "ratio_lo",
           "trip_up_mv", "trip_dn_mv", "kick_difference_mv", "within")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class VariantError(Exception):
    pass


def number(text, what):
    return read_number(text, what, VariantError)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise VariantError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1)


# capacitance tables

def capacitance_tables(text, variants=VARIANTS):
    """{variant: (area aF/um2, fringe aF/um)} of met5 over met4 in the extraction style ngspice."""
    declared, active, found = None, set(), {}
    in_extract = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not in_extract:
            in_extract = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "style":
            if declared is not None:
                break
            if words[1] == STYLE:
                listed = "".join(words[3:]) if words[2:3] == ["variants"] else "()"
                declared = set(re.findall(r"\(([^)]*)\)", listed))
                active = set(declared)
            continue
        if declared is None:
            continue
        if words[0] == "variants":
            listed = "".join(words[1:])
            active = set(declared) if listed == "*" else set(re.findall(r"\(([^)]*)\)", listed))
            if not active or active - declared:
                raise VariantError(f"the style {STYLE} has no variants {listed}")
            continue
        if words[0] in ("defaultoverlap", "defaultsideoverlap") and words[1:5] == ["allm5", "metal5", "allm4", "metal4"]:
            if len(words) != 6:
                raise VariantError(f"garbled line in the technology file: {line.strip()!r}")
            value = number(words[5], f"{words[0]} of met5 over met4")
            for variant in active:
                found.setdefault((variant, words[0]), []).append(value)
    if declared is None:
        raise VariantError(f"the technology file has no extraction style {STYLE}")

    tables = {}
    for variant in variants:
        key = "" if variant == "default" else variant
        values = [found.get((key, kind), []) for kind in ("defaultoverlap", "defaultsideoverlap")]
        if any(len(each) != 1 for each in values):
            raise VariantError(f"{STYLE}({key}) gives met5 over met4 {len(values[0])} area and {len(values[1])} fringe values, "
                               "not one of each")
        tables[variant] = (values[0][0], values[1][0])
    return tables


def plate_estimates(tables):
    area, fringe = tables["default"]
    return {variant: PLATE_AREA_FF * own_area / area + PLATE_FRINGE_FF * own_fringe / fringe
            for variant, (own_area, own_fringe) in tables.items()}


# netlists

def spice_lines(text):
    """Element lines of a SPICE file as word lists, continuations joined."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise VariantError("a continuation line opens the netlist")
            lines[-1] += stripped[1:].split()
            continue
        lines.append(stripped.split())
    return lines


def devices(lines):
    """(name, nodes, model, sizes) of each subcircuit instance."""
    found = []
    for words in lines:
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        sizes = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                sizes[key.lower()] = value
        if len(plain) < 2:
            raise VariantError(f"garbled device line: {' '.join(words)!r}")
        found.append((words[0], plain[:-1], plain[-1], sizes))
    return found


def node_names(drawn, named):
    """{Magic's node: signoff's net}, from two lists of the same devices in the same order."""
    if len(drawn) != len(named):
        raise VariantError(f"Magic gives {len(drawn)} devices and signoff's netlist {len(named)}")
    names = {}
    for (drawn_name, drawn_nodes, drawn_model, drawn_sizes), (name, nodes, model, sizes) in zip(drawn, named):
        same_size = all(spice_number(drawn_sizes.get(key, "0")) == spice_number(sizes.get(key, "0")) for key in ("w", "l"))
        if drawn_model != model or len(drawn_nodes) != len(nodes) or not same_size:
            raise VariantError(f"{drawn_name} of Magic's netlist is not {name} of signoff's")
        for node, net in zip(drawn_nodes, nodes):
            if names.setdefault(node, net) != net:
                raise VariantError(f"Magic's node {node} is both {names[node]} and {net} in signoff's netlist")
    return names


def floating_name(node, unit):
    """signoff's name for metal on no device, from the place that Magic's name gives."""
    match = re.fullmatch(r"(\w+?)_(n?\d+)_(n?\d+)#", node)
    if not match:
        raise VariantError(f"Magic's node {node} is on no device and has no place in its name")
    plane = match.group(1)
    x, y = (int(part.replace("n", "-")) * unit for part in match.group(2, 3))
    word = f"{'well' if plane in ('w', 'dw') else 'net'}@({round(x, 3):.9g},{round(y, 3):.9g}){'' if plane in ('a', 'w') else plane}"
    return re.sub(r"[^\w!\[\]]+", "_", word.replace("-", "n")).strip("_")


def capacitors(lines, names, unit):
    """(net, net, farads) of Magic's capacitors on signoff's nets, sorted as signoff writes them."""
    found = []
    for words in lines:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise VariantError(f"garbled capacitor line: {' '.join(words)!r}")
        nets = [names[node] if node in names else floating_name(node, unit) for node in words[1:3]]
        farads = spice_number(words[3])
        if nets[0] != nets[1] and farads > 0:
            found.append((*sorted(nets), farads))
    return sorted(found)


def variant_netlist(reference, drawn_default, drawn_variant, unit, style):
    """signoff's netlist of the cell with Magic's capacitors of another extraction style in place of its own."""
    default_lines, variant_lines = spice_lines(drawn_default), spice_lines(drawn_variant)
    if devices(default_lines) != devices(variant_lines):
        raise VariantError(f"Magic found other devices in {style}")
    names = node_names(devices(default_lines), devices(spice_lines(reference)))

    kept, ports, ends = [], None, 0
    for line in reference.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1:2] == [CELL]:
            ports = words[2:]
        if words[:1] == [".ends"]:
            ends += 1
            continue
        if not words or words[0].startswith("*") or re.fullmatch(r"(?i)(cw|rfloat)\d+", words[0]):
            continue
        kept.append(line)
    if ports is None or ends != 1:
        raise VariantError(f"signoff's netlist is not one .subckt {CELL}")

    wires = capacitors(variant_lines, names, unit)
    wired = {net for words in spice_lines(reference) if words[0].lower().startswith("x") for net in devices([words])[0][1]}
    loose = sorted({net for a, b, _ in wires for net in (a, b)} - wired - set(ports) - {"0"})
    lines = [f"* {CELL}, extracted by Magic in {style}", *kept]
    lines += [f"Cw{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(wires)]
    lines += [f"Rfloat{index} {net} 0 1e15" for index, net in enumerate(loose)]
    lines += [f".ends {CELL}", ""]
    return "\n".join(lines), sum(farads for *_, farads in wires)


def same_elements(one, other):
    """Whether two netlists hold the same lines, comments and order aside."""
    def body(text):
        return sorted(line.strip() for line in text.splitlines() if line.strip() and not line.strip().startswith("*"))
    return body(one) == body(other)


# Magic

def magic_script(script, gds, style):
    reads = re.findall(r'^gds read "[^"\n]*"$', script, re.M)
    if len(reads) != 1 or script.count("extract do local\n") != 1 or script.count("extract all\n") != 1:
        raise VariantError("signoff's extraction script no longer reads one GDS and extracts once")
    script = script.replace(reads[0], f'gds read "{gds}"')
    return script.replace("extract do local\n", f"extract style {style}\nextract do local\n")


def extract(pex, folder, style):
    """Magic's flat netlist of the cell in one extraction style, from a copy of signoff's flattened GDS."""
    source = os.path.join(pex, "cells", CELL)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    gds = os.path.join(folder, "flat.gds")
    shutil.copy(os.path.join(source, "flat.gds"), gds)
    with open(os.path.join(source, "extract.tcl")) as handle:
        script = magic_script(handle.read(), gds, style)
    with open(os.path.join(folder, "extract.tcl"), "w") as handle:
        handle.write(script)
    with open(os.path.join(source, "extract.log.cmd")) as handle:
        rcfile = re.search(r"-rcfile (\S+)", handle.read())
    if not rcfile:
        raise VariantError("signoff's extraction command names no Magic rcfile")

    command = ["magic", "-dnull", "-noconsole", "-rcfile", rcfile.group(1), "extract.tcl"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "extract.log"), "w") as handle:
        handle.write(log)
    unit = re.search(r"^UNIT (\S+)$", log, re.M)
    if result.returncode != 0 or "SCRIPT FINISHED" not in log or re.search(r"^Error:", log, re.M) or not unit:
        raise VariantError(f"Magic failed in {style}, see {folder}/extract.log")
    with open(os.path.join(folder, "flat.ext")) as handle:
        if not re.search(rf"^style {re.escape(style)}$", handle.read(), re.M):
            raise VariantError(f"Magic did not extract in {style}, see {folder}/flat.ext")
    with open(os.path.join(folder, "flat.spice")) as handle:
        return handle.read(), number(unit.group(1), "Magic's unit")


def extract_variants(work):
    """Write each variant's netlist, after checking that the default style gives signoff's own."""
    pex = os.path.join(work, "pex")
    command = ["signoff", "run", PEX_CONFIG, "--only", "pex", "-j", "1", "--out", os.path.relpath(pex, ROOT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    os.makedirs(pex, exist_ok=True)
    with open(os.path.join(pex, "signoff.out"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not re.search(r"^PASS\s+pex\b", result.stdout, re.M):
        raise VariantError(f"signoff's extraction failed, see {pex}/signoff.out")
    with open(os.path.join(pex, "netlists", f"{CELL}.spice")) as handle:
        reference = handle.read()

    drawn_default, unit = extract(pex, os.path.join(work, "default", "magic"), f"{STYLE}()")
    own, wiring = variant_netlist(reference, drawn_default, drawn_default, unit, f"{STYLE}()")
    if not same_elements(own, reference):
        raise VariantError(f"the default style through this script differs from signoff's {pex}/netlists/{CELL}.spice")
    netlists, wiring_ff = {"default": None}, {"default": wiring * 1e15}
    for variant in VARIANTS[1:]:
        style = f"{STYLE}({variant})"
        drawn, variant_unit = extract(pex, os.path.join(work, variant, "magic"), style)
        if variant_unit != unit:
            raise VariantError(f"Magic's unit in {style} is {variant_unit}, not {unit}")
        text, wiring = variant_netlist(reference, drawn_default, drawn, unit, style)
        path = os.path.join(work, variant, f"{CELL}.spice")
        with open(path, "w") as handle:
            handle.write(text)
        netlists[variant], wiring_ff[variant] = path, wiring * 1e15
    return netlists, wiring_ff, reference


# simulations

def figures(text, names):
    """Values printed once each as `name = number`."""
    return printed(text, names, VariantError)


def trip_figures(text, exit_code):
    """Trip points and kick difference of one trip run; None for each where a trip left the search window."""
    stops = re.findall(r"^trip: (.*)$", text, re.M)
    outside = [line for line in stops if re.fullmatch(r"a trip point lies outside the \S+ to \S+ mV window", line)]
    if len(stops) > len(outside):
        raise VariantError(f"the trip search stopped: {stops[0]}")
    if outside:
        if exit_code == 0:
            raise VariantError("a trip left the search window but the run passed")
        if re.search(r"^(trip_up_mv|trip_dn_mv)\s*=", text, re.M):
            raise VariantError("a trip left the search window but the deck printed its trip points")
        return {"trip_up_mv": None, "trip_dn_mv": None, "kick_difference_mv": None}
    if exit_code != 0:
        raise VariantError(f"run failed with exit {exit_code} and no trip outside the window")
    return figures(text, ("trip_up_mv", "trip_dn_mv", "kick_difference_mv"))


def cap_figures(text, exit_code):
    if exit_code != 0:
        raise VariantError(f"run failed with exit {exit_code}")
    found = figures(text, ("pad_ff", "ref_hi_ff", "ref_lo_ff"))
    if min(found.values()) <= 0:
        raise VariantError("a node capacitance is not positive")
    return found


def within(row, limits):
    low, high = limits
    trips = (row["trip_up_mv"], row["trip_dn_mv"])
    return all(trip is not None and low <= trip <= high for trip in trips)


def extremes(rows):
    """The lowest and the highest trip point with where it lies, as (mV, variant, vdd, amplifier)."""
    trips = [(row[f"trip_{side}_mv"], row["variant"], row["vdd"], side) for row in rows for side in ("up", "dn")
             if row[f"trip_{side}_mv"] is not None]
    if not trips:
        return None, None
    return min(trips), max(trips)


def simulate(work, variant, bench, vdd, netlist, plate_ff, reference):
    out = os.path.join(work, variant, f"{bench}_{vdd:g}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "-j", "1", "--at", f"vdd={vdd:g}"]
    if bench == "trip":
        command += ["--at", f"plate_ff={plate_ff:.4f}", "--at", f"trip_floor_mv={SEARCH_WINDOW_MV[0]:g}",
                    "--at", f"trip_ceiling_mv={SEARCH_WINDOW_MV[1]:g}"]
    if netlist:
        command += ["-D", f"extracted={os.path.relpath(netlist, ROOT)}"]
    command += ["--out", os.path.relpath(out, ROOT)]
    where = f"{variant} {bench} at {vdd:g} V"
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        raise VariantError(f"{where} timed out")
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "signoff.out"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)

    try:
        with open(os.path.join(out, "netlists", f"{CELL}.spice")) as handle:
            simulated = handle.read()
    except OSError:
        raise VariantError(f"{where}: signoff wrote no {CELL} netlist, see {out}/signoff.out")
    wanted = "extracted by the project" if netlist else "extracted by Magic"
    if wanted not in simulated.partition("\n")[0]:
        raise VariantError(f"{where}: {CELL} was not {wanted}, see {out}/netlists/{CELL}.spice")

    # signoff extracts the default afresh, so a layout rebuilt during the run shows here
    if not netlist and not same_elements(simulated, reference):
        raise VariantError(f"{where}: the layout changed after the variants were extracted")
    runs = [os.path.join(folder, "run.log") for folder in sorted(os.scandir(os.path.join(out, "spec", bench)), key=lambda each: each.name)
            if os.path.exists(os.path.join(folder, "run.log"))] if os.path.isdir(os.path.join(out, "spec", bench)) else []
    if len(runs) != 1:
        raise VariantError(f"{where}: expected one run.log, found {len(runs)}, see {out}/signoff.out")
    with open(runs[0]) as handle:
        text = handle.read()
    try:
        return (trip_figures if bench == "trip" else cap_figures)(text, result.returncode)
    except VariantError as error:
        raise VariantError(f"{where}: {error}, see {runs[0]}")


def trip_limits():
    with open(os.path.join(ROOT, LIMITS), "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    limits = {(rows[name]["min"], rows[name]["max"]) for name in ("trip_up", "trip_dn") if name in rows}
    if len(limits) != 1:
        raise VariantError(f"{LIMITS} does not give trip_up and trip_dn one range")
    return limits.pop()


def cap_plate_ff():
    with open(os.path.join(ROOT, CAP_DECK)) as handle:
        plates = re.findall(r"^cplate pad 0 (\S+)", handle.read(), re.M)
    if len(plates) != 1:
        raise VariantError(f"{CAP_DECK} has no single cplate on the pad")
    return spice_number(plates[0]) * 1e15


def make_row(variant, vdd, plate_ff, wiring_ff, deck_plate_ff, caps, trips, limits):
    row = {"variant": variant, "vdd": vdd, "plate_ff": plate_ff, "wiring_ff": wiring_ff}

    # the sizing deck carries a fixed plate, so the variant's estimate replaces it on the pad
    pad = caps["pad_ff"] - deck_plate_ff + plate_ff
    row.update(pad_node_ff=pad, ref_hi_ff=caps["ref_hi_ff"], ref_lo_ff=caps["ref_lo_ff"],
               ratio_hi=2 * caps["ref_hi_ff"] / pad, ratio_lo=2 * caps["ref_lo_ff"] / pad)
    row.update(trips)
    row["within"] = within(row, limits)
    return row


def formatted(row):
    text = {}
    for name in COLUMNS:
        value = row[name]
        if name == "within":
            text[name] = "yes" if value else "no"
        elif value is None:
            text[name] = ""
        elif name == "variant":
            text[name] = value
        elif name == "vdd":
            text[name] = f"{value:g}"
        elif name.startswith("ratio"):
            text[name] = f"{value:.4f}"
        else:
            text[name] = f"{value:.2f}"
    return text


def table(rows, limits):
    shown = ("variant", "vdd", "plate_ff", "wiring_ff", "pad_node_ff", "ref_hi_ff", "ratio_hi", "ratio_lo",
             "trip_up_mv", "trip_dn_mv", "kick_difference_mv", "within")
    cells = [list(shown)]
    for row in rows:
        text = formatted(row)
        cells.append([text[name] or ("outside" if name.startswith("trip") else "-") for name in shown])
    widths = [max(len(line[index]) for line in cells) for index in range(len(shown))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in cells]
    lowest, highest = extremes(rows)
    if lowest:
        lines.append(f"trip points from {lowest[0]:.1f} mV ({lowest[3]}, {lowest[1]}, {lowest[2]:g} V) "
                     f"to {highest[0]:.1f} mV ({highest[3]}, {highest[1]}, {highest[2]:g} V), "
                     f"limits {limits[0]:g} to {limits[1]:g} mV")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/variants")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args()
    work = os.path.join(ROOT, args.work)
    output = os.path.join(work, "variants.csv")
    prepare("variants", args.jobs, MAX_JOBS, work, output)

    start = time.monotonic()
    try:
        with open(os.path.join(os.environ["PDK_ROOT"], TECH)) as handle:
            plates = plate_estimates(capacitance_tables(handle.read()))
        limits, deck_plate_ff = trip_limits(), cap_plate_ff()
        netlists, wiring_ff, reference = extract_variants(work)
    except (VariantError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"variants: {error}")

    runs = [(variant, bench, vdd) for variant in VARIANTS for vdd in SUPPLIES for bench in ("trip", "rx_slice_cap")]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {run: pool.submit(simulate, work, *run, netlists[run[0]], plates[run[0]], reference) for run in runs}
    results, failures = {}, []
    for run, future in futures.items():
        try:
            results[run] = future.result()
        except (VariantError, OSError) as error:
            failures.append(str(error))
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"variants: {len(runs)} runs, {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    if failures:
        for failure in failures:
            print(f"variants: {failure}", file=sys.stderr)
        sys.exit(f"variants: {len(failures)} runs gave no result, so no table is written")

    rows = [make_row(variant, vdd, plates[variant], wiring_ff[variant], deck_plate_ff,
                     results[variant, "rx_slice_cap", vdd], results[variant, "trip", vdd], limits)
            for variant in VARIANTS for vdd in SUPPLIES]
    with open(output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(formatted(row) for row in rows)
    print(table(rows, limits))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Draw the datasheet's curves from the sign-off runs, the window table and the drawn core."""
import argparse
import datetime
import glob
import os
import re
import statistics
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from mikpad import timing  # noqa: E402
from mikpad.figures import number as read_number, printed  # noqa: E402
from mikpad.lfsr import lfsr_bits  # noqa: E402
from mikpad.waves import WaveError, crossings, read_wrdata  # noqa: E402
from scripts.window import WindowError, read_rows, windows  # noqa: E402

LIMITS = "signoff/mikpad_rx.limits.toml"
RUNS = "build/signoff/mikpad_rx"
WINDOW = "build/window/window.csv"
GDS = "build/layout/rx_slice.gds"
FIGURES = "doc/figures"
SOURCES = ("circuits", "benches", "signoff/*.toml", GDS)
CONTROLLER_SOURCES = SOURCES + ("rtl",)
LAYOUT_SOURCES = ("layout/*.py",)
TRIP_ROWS = ("trip_up", "trip_dn")
LINK_WAVES = ("clk", "up", "dn", "data", "valid")
WAKE_WAVES = ("clk", "sleep", "sensor", "data", "valid")
TRIP_FOLDER = re.compile(r"(?P<corner>[a-z0-9_]+?)_vdd_(?P<vdd>\d+(?:\.\d+)?)_sample_(?P<seed>\d+)")
RUN_TITLE = re.compile(r"\* run at (?P<process>[a-z]+), (?P<vdd>\S+) V, (?P<temp>\S+) C"
                       r"(?:, res (?P<res>[a-z]+), cap (?P<cap>[a-z]+))?\s*$")
EXTRACTED = re.compile(r"(?m)^\* rx_slice, extracted by \S+")
SIZE_INCHES = (6, 4)
DPI = 100


class DatasheetError(Exception):
    pass


def number(text, what):
    return read_number(text, what, DatasheetError)


def show(path):
    path = str(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


# inputs and their age

def source_files(root, patterns):
    files = []
    for pattern in patterns:
        found = []
        for path in glob.glob(os.path.join(root, pattern)):
            if os.path.isdir(path):
                found += [os.path.join(folder, name) for folder, _, names in os.walk(path) for name in names]
            else:
                found.append(path)
        if not found:
            raise DatasheetError(f"no source {pattern} under {root}")
        files += found
    return files


def newest_source(root, patterns=SOURCES):
    return max((os.path.getmtime(path), path) for path in source_files(root, patterns))


def fresh(path, newest):
    """Fails on a missing, empty or stale input."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{show(path)} is missing")
    if os.path.getsize(path) == 0:
        raise DatasheetError(f"{show(path)} is empty")
    if os.path.getmtime(path) < newest[0]:
        raise DatasheetError(f"{show(path)} is older than {show(newest[1])}, so it is stale")
    return path


def read_text(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {show(path)}: {error}") from None


def corner_conditions(limits):
    """{corner: (process, temperature, res, cap)} from the specification's corners; None for typical passives."""
    try:
        with open(limits, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {show(limits)}: {error}") from None
    if not corners:
        raise DatasheetError(f"{show(limits)} names no corner")
    return {corner["name"]: (corner["process"], float(corner["temp"]), corner.get("res"), corner.get("cap"))
            for corner in corners}


def run_title(folder, conditions=None):
    """Corner and supply of the deck that signoff ran in this folder, from its first line.

    signoff writes the process, supply, temperature and any passives there, so the corner
    is the one of the specification whose conditions these are.
    """
    conditions = corner_conditions(os.path.join(ROOT, LIMITS)) if conditions is None else conditions
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise DatasheetError(f"{show(deck)} is missing")
    first = read_text(deck).split("\n", 1)[0]
    match = RUN_TITLE.match(first)
    if not match:
        raise DatasheetError(f"{show(deck)} does not begin with the corner it ran at: {first!r}")
    ran = (match["process"], number(match["temp"], f"{show(deck)}: temperature"), match["res"], match["cap"])
    found = [name for name, condition in conditions.items() if condition == ran]
    if len(found) != 1:
        raise DatasheetError(f"{show(deck)} ran at no single corner of the specification: {first!r}")
    return found[0], number(match["vdd"], f"{show(deck)}: supply")


def netlist_of(folders):
    """'extracted slice' or 'schematic', from the cells.spice that signoff wrote into each run folder."""
    kinds = set()
    for folder in folders:
        path = os.path.join(folder, "cells.spice")
        if not os.path.isfile(path):
            raise DatasheetError(f"{show(path)} is missing, so the run's netlist is unknown")
        kinds.add("extracted slice" if EXTRACTED.search(read_text(path)) else "schematic")
    if not kinds:
        raise DatasheetError("no run folder says which netlist it simulated")
    if len(kinds) > 1:
        raise DatasheetError(f"the runs in {show(os.path.dirname(folders[0]))} mix the extracted slice and the schematic")
    return kinds.pop()


def run_kind(runs):
    """A whole run leaves report.json in its folder; signoff sim leaves none."""
    return "signoff run" if os.path.isfile(os.path.join(runs, "report.json")) else "signoff sim"


def commit(root):
    """Short commit of the tree, marked when tracked or new files differ from it (the figures aside)."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/figures"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit: {error}") from None
    return head.stdout.strip() + (" with changes" if status.stdout.strip() else "")


def made(path):
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# trip points

def trip_plan(limits):
    """Corners, supplies and sample count that the trip rows of the specification ask for."""
    try:
        with open(limits, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {show(limits)}: {error}") from None
    plans = []
    for name in TRIP_ROWS:
        if name not in rows:
            raise DatasheetError(f"{show(limits)} has no row {name}")
        row = rows[name]
        supplies = row.get("at", {}).get("vdd")
        if not row.get("corners") or not supplies or not row.get("samples"):
            raise DatasheetError(f"the row {name} names no corners, supplies or samples")
        plans.append((tuple(row["corners"]), tuple(float(vdd) for vdd in supplies), int(row["samples"])))
    if plans[0] != plans[1]:
        raise DatasheetError(f"the rows {' and '.join(TRIP_ROWS)} ask for different runs")
    return plans[0]


def read_trip(runs, corners, supplies, samples, newest):
    """{(corner, vdd): [(seed, up_mv, dn_mv)]}, the run folders read, from the trip bench's logs."""
    bench = os.path.join(runs, "spec", "trip")
    if not os.path.isdir(bench):
        raise DatasheetError(f"{show(bench)} is missing")
    groups = {(corner, vdd): [] for corner in corners for vdd in supplies}
    folders = []
    for name in sorted(os.listdir(bench)):
        match = TRIP_FOLDER.fullmatch(name)
        if not match:
            raise DatasheetError(f"{show(bench)}/{name} is not a trip run of one sample at one supply")
        key = (match["corner"], number(match["vdd"], f"{name}: supply"))
        if key[0] not in corners:
            continue
        if key not in groups:
            raise DatasheetError(f"{show(bench)}/{name} is at a supply that the trip rows do not ask for")
        folder = os.path.join(bench, name)
        if run_title(folder) != key:
            raise DatasheetError(f"{show(folder)}/run.sp ran at another corner or supply than its folder says")
        log = fresh(os.path.join(folder, "run.log"), newest)
        try:
            found = printed(read_text(log), ("trip_up_mv", "trip_dn_mv"), DatasheetError)
        except DatasheetError as error:
            raise DatasheetError(f"{show(log)}: {error}") from None
        groups[key].append((int(match["seed"]), found["trip_up_mv"], found["trip_dn_mv"]))
        folders.append(folder)
    for (corner, vdd), found in groups.items():
        if len(found) != samples:
            raise DatasheetError(f"{show(bench)} holds {len(found)} samples at {corner} {vdd:g} V, not {samples}")
    return groups, folders


def trip_spread(groups):
    """{(corner, vdd): {side: (mean, mean - 3 sigma, mean + 3 sigma)}} for sides up and dn."""
    spread = {}
    for key, found in groups.items():
        if len(found) < 2:
            raise DatasheetError(f"{key[0]} {key[1]:g} V has fewer than two samples, so no sigma")
        spread[key] = {}
        for side, index in (("up", 1), ("dn", 2)):
            values = [sample[index] for sample in found]
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            spread[key][side] = (mean, mean - 3 * sigma, mean + 3 * sigma)
    return spread


# window, link and wake

def read_window(path, newest):
    """Window of each corner (scripts/window.py) and its rows, from the CSV that make window writes."""
    fresh(path, newest)
    try:
        rows = read_rows(path)
    except WindowError as error:
        raise DatasheetError(str(error)) from None
    found = windows(rows)
    empty = [corner for corner, window in found.items() if window is None]
    if empty:
        raise DatasheetError(f"{show(path)}: no lead with every decision right at {', '.join(empty)}")
    folders = [os.path.dirname(path) for path in
               glob.glob(os.path.join(os.path.dirname(path), "*", "lead_*", "spec", "slice_step", "*", "cells.spice"))]
    return rows, found, netlist_of(folders)


def read_waves(runs, bench, corner, names, newest):
    folder = os.path.join(runs, "spec", bench, corner)
    path = fresh(os.path.join(folder, f"{bench}.dat"), newest)
    ran_at, vdd = run_title(folder)
    if ran_at != corner:
        raise DatasheetError(f"{show(folder)}/run.sp ran at {ran_at}, not {corner}")
    try:
        waves = read_wrdata(path, list(names))
    except WaveError as error:
        raise DatasheetError(str(error)) from None
    return path, waves, vdd, netlist_of([folder])


def link_span(bits=None):
    """Two cycles of the link bench around its first lone 1 bit, from before its rising edge."""
    bits = lfsr_bits(timing.LINK_BITS) if bits is None else bits
    for index in range(1, len(bits) - 1):
        if bits[index - 1:index + 2] == [0, 1, 0]:
            start = timing.rise(3 + index) - 25e-9
            return start, start + 2 * timing.PERIOD + 30e-9
    raise DatasheetError("the link pattern holds no lone 1 bit")


def wake_span(waves, vdd):
    """First release of sleep and the first rise of valid after it."""
    releases = crossings(waves["time"], waves["sleep"], vdd / 2, -1)
    if len(releases) == 0:
        raise DatasheetError("sleep is never released")
    rises = crossings(waves["time"], waves["valid"], vdd / 2, 1)
    later = rises[rises > releases[0]]
    if len(later) == 0:
        raise DatasheetError("valid never rises after the first release")
    return float(releases[0]), float(later[0])


def covered(waves, start, stop, what):
    if start < waves["time"][0] or stop > waves["time"][-1]:
        raise DatasheetError(f"{what} holds {waves['time'][0] * 1e9:.0f} to {waves['time'][-1] * 1e9:.0f} ns, "
                             f"not {start * 1e9:.0f} to {stop * 1e9:.0f} ns")


# drawing

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    return plt, plt.figure(figsize=SIZE_INCHES, dpi=DPI)


def footer(fig, source, run, netlist):
    fig.text(0.01, 0.012, f"{source}\n{run}; {netlist}", fontsize=6, color="0.3", va="bottom")


def save(plt, fig, path):
    from PIL import Image
    fig.canvas.draw()
    image = Image.frombuffer("RGBA", fig.canvas.get_width_height(), fig.canvas.buffer_rgba()).convert("RGB")
    plt.close(fig)
    # a palette of 256 colours keeps the layout plot to a few tens of kB
    partial = path + ".part"
    image.quantize(256).save(partial, format="png", optimize=True)
    os.replace(partial, path)
    return path


def draw_trip(path, groups, spread, corners, supplies, source, run, netlist):
    plt, fig = figure()
    axes = fig.add_axes((0.09, 0.2, 0.88, 0.7))
    labels = []
    for position, (corner, vdd) in enumerate((corner, vdd) for corner in corners for vdd in supplies):
        labels.append(f"{corner}\n{vdd:g} V")
        for side, offset, colour in (("up", -0.15, "tab:red"), ("dn", 0.15, "tab:blue")):
            index = 1 if side == "up" else 2
            values = [sample[index] for sample in groups[(corner, vdd)]]
            axes.plot([position + 2 * offset] * len(values), values, ".", color=colour, alpha=0.5, markersize=4)
            mean, low, high = spread[(corner, vdd)][side]
            axes.errorbar(position + offset, mean, yerr=[[mean - low], [high - mean]], fmt="o", color=colour,
                          capsize=4, markersize=4, label=None if position else side.upper())
    for bar in (25, 75):
        axes.axhline(bar, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(labels)), labels)
    axes.set_xlim(-0.6, len(labels) - 0.4)
    axes.set_ylim(15, 85)
    axes.set_ylabel("trip point from VDD/2 (mV)")
    count = len(next(iter(groups.values())))
    axes.set_title(f"Trip points: {count} samples each, mean and mean +-3 sigma")
    axes.legend(loc="upper left", fontsize=7)
    axes.grid(axis="y", linewidth=0.3)
    footer(fig, source, run, netlist)
    return save(plt, fig, path)


def draw_window(path, rows, found, source, run, netlist):
    plt, fig = figure()
    bands = fig.add_axes((0.12, 0.55, 0.85, 0.36))
    delays = fig.add_axes((0.12, 0.2, 0.85, 0.3), sharex=bands)
    corners = list(found)
    for level, corner in enumerate(corners):
        entries = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["lead_ns"])
        right = [row["lead_ns"] for row in entries if row["right"]]
        wrong = [row["lead_ns"] for row in entries if not row["right"]]
        window = found[corner]
        bands.fill_betweenx([level - 0.3, level + 0.3], window["latest"], window["earliest"], color="tab:green", alpha=0.15)
        bands.plot(right, [level] * len(right), "o", color="tab:green", markersize=3)
        bands.plot(wrong, [level] * len(wrong), "x", color="tab:red", markersize=4)
        bands.text(window["earliest"] + 0.5, level + 0.32, f"{window['earliest']:g} to {window['latest']:g} ns",
                   fontsize=7, ha="left")
        timed = [(row["lead_ns"], row["decision_ns"]) for row in entries if row["right"]]
        delays.plot([lead for lead, _ in timed], [delay for _, delay in timed], ".-", markersize=3, linewidth=0.8, label=corner)
    bands.set_yticks(range(len(corners)), corners)
    bands.set_ylim(-0.6, len(corners) - 0.1)
    bands.set_title("Detection against the sensor edge's lead (o all right, x one or more wrong)")
    bands.tick_params(labelbottom=False)
    delays.set_xlabel("lead of the sensor edge ahead of the judging clock edge (ns)")
    delays.set_ylabel("decision delay (ns)")
    delays.legend(loc="center right", fontsize=7, ncol=3)
    delays.grid(linewidth=0.3)
    delays.invert_xaxis()
    footer(fig, source, run, netlist)
    return save(plt, fig, path)


def draw_waves(path, waves, names, vdd, start, stop, title, marks, source, run, netlist):
    plt, fig = figure()
    axes = fig.add_axes((0.1, 0.2, 0.87, 0.7))
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    time_ns = waves["time"][inside] * 1e9
    lane = 1.3 * vdd
    for index, name in enumerate(names):
        base = (len(names) - 1 - index) * lane
        axes.axhline(base, color="0.85", linewidth=0.5)
        axes.plot(time_ns, waves[name][inside] + base, linewidth=0.9)
    top = len(names) * lane
    for when, text in marks:
        axes.axvline(when * 1e9, color="0.4", linestyle=":", linewidth=0.8)
        axes.text(when * 1e9, top - 0.1 * vdd, text, fontsize=7, ha="center", va="bottom")
    axes.set_yticks([(len(names) - 1 - index) * lane + vdd / 2 for index in range(len(names))], names)
    axes.set_ylim(-0.2 * vdd, top + 0.2 * vdd * bool(marks))
    axes.set_xlim(start * 1e9, stop * 1e9)
    axes.set_xlabel("time (ns)")
    axes.set_title(title)
    axes.grid(axis="x", linewidth=0.3)
    footer(fig, source, run, netlist)
    return save(plt, fig, path)


def draw_layout(path, gds, source, run):
    """The layout script's own plot of a fresh drawing, which must equal the GDS that the runs extracted."""
    import klayout.db as db
    with tempfile.TemporaryDirectory() as scratch:
        drawn = os.path.join(scratch, "rx_slice.gds")
        picture = os.path.join(scratch, "rx_slice.png")
        # The script writes a GDS beside its plot, so it draws into scratch: rewriting the
        # GDS under build/ would make every sign-off run look stale.
        done = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "rx_slice.py"), drawn, "--png", picture],
                              cwd=ROOT, capture_output=True, text=True)
        if done.returncode or not os.path.isfile(picture):
            raise DatasheetError(f"layout/rx_slice.py --png failed: {(done.stderr or done.stdout).strip()[-400:]}")
        now, then = db.Layout(), db.Layout()
        now.read(drawn)
        then.read(gds)
        if not db.LayoutDiff().compare(now, then):
            raise DatasheetError(f"{show(gds)} is not what layout/rx_slice.py draws now; run make layout and the sign-off runs")
        plt, fig = figure()
        image = plt.imread(picture)
    box = then.top_cell().dbbox()
    axes = fig.add_axes((0.02, 0.1, 0.5, 0.86))
    axes.imshow(image)
    axes.set_axis_off()
    fig.text(0.56, 0.9, "rx_slice, drawn", fontsize=10, va="top")
    fig.text(0.56, 0.82, f"{box.width():.1f} by {box.height():.1f} um\n\n"
             "top: the replica plates under their met5 lid,\nref_hi on the left\n\n"
             "middle: the UP and DN StrongARMs with\ntheir buffers and SR latches, mirrored\nabout the pad's axis; "
             "under them the\nkick-cancelling dummies, the precharge\ngates, the self-setting gate, the header\n\n"
             "bottom: the ladder's 42 bars under the\nthree tap MIMs, the fast-path switches\nand drivers below, "
             "the taps rising\nstraight into the precharge gates",
             fontsize=8, va="top", linespacing=1.4)
    footer(fig, source, run, "drawn layout")
    return save(plt, fig, path)


# entry

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=RUNS, help="folder of the whole signoff run")
    parser.add_argument("--trip-runs", help="folder of the trip runs, if not the whole run's")
    parser.add_argument("--link-runs", help="folder of the link run, if not the whole run's")
    parser.add_argument("--wake-runs", help="folder of the wake run, if not the whole run's")
    parser.add_argument("--window", default=WINDOW)
    parser.add_argument("--corners", nargs="+", help="trip corners, in place of the trip rows'")
    parser.add_argument("--samples", type=int, help="trip samples at each corner and supply, in place of the rows'")
    parser.add_argument("--figures", default=FIGURES)
    args = parser.parse_args()

    def place(path):
        return os.path.join(ROOT, path)

    try:
        newest = newest_source(ROOT)
        newest_with_controller = newest_source(ROOT, CONTROLLER_SOURCES)
        corners, supplies, samples = trip_plan(place(LIMITS))
        corners = tuple(args.corners or corners)
        samples = args.samples or samples
        tree = commit(ROOT)

        trip_runs = place(args.trip_runs or args.runs)
        groups, folders = read_trip(trip_runs, corners, supplies, samples, newest)
        spread = trip_spread(groups)
        trip_netlist = netlist_of(folders)
        newest_log = max((os.path.join(folder, "run.log") for folder in folders), key=os.path.getmtime)

        window_path = place(args.window)
        rows, found, window_netlist = read_window(window_path, newest)

        link_runs = place(args.link_runs or args.runs)
        link_path, link_waves, link_vdd, link_netlist = read_waves(link_runs, "link", "tt", LINK_WAVES, newest_with_controller)
        link_start, link_stop = link_span()
        covered(link_waves, link_start, link_stop, show(link_path))

        wake_runs = place(args.wake_runs or args.runs)
        wake_path, wake_waves, wake_vdd, wake_netlist = read_waves(wake_runs, "wake", "tt", WAKE_WAVES, newest_with_controller)
        release, first_valid = wake_span(wake_waves, wake_vdd)
        wake_start, wake_stop = release - 60e-9, first_valid + 110e-9
        covered(wake_waves, wake_start, wake_stop, show(wake_path))

        gds = fresh(place(GDS), newest_source(ROOT, LAYOUT_SOURCES))

        out = place(args.figures)
        os.makedirs(out, exist_ok=True)
        drawn = [
            draw_trip(os.path.join(out, "trip_points.png"), groups, spread, corners, supplies,
                      f"{show(trip_runs)}/spec/trip/*/run.log, {len(folders)} runs",
                      f"{run_kind(trip_runs)}, commit {tree}, {made(newest_log)}", trip_netlist),
            draw_window(os.path.join(out, "window.png"), rows, found, show(window_path),
                        f"make window, commit {tree}, {made(window_path)}", window_netlist),
            draw_waves(os.path.join(out, "wake.png"), wake_waves, WAKE_WAVES, wake_vdd, wake_start, wake_stop,
                       f"Wake-up at tt, release to first valid bit {(first_valid - release) * 1e9:.1f} ns",
                       [(release, "sleep falls"), (first_valid, "first valid bit")], show(wake_path),
                       f"{run_kind(wake_runs)}, commit {tree}, {made(wake_path)}", wake_netlist),
            draw_waves(os.path.join(out, "link.png"), link_waves, LINK_WAVES, link_vdd, link_start, link_stop,
                       "Two cycles of the link at tt, an UP then a DN decision",
                       [], show(link_path), f"{run_kind(link_runs)}, commit {tree}, {made(link_path)}", link_netlist),
            draw_layout(os.path.join(out, "rx_slice.png"), gds, show(gds),
                        f"layout/rx_slice.py --png, commit {tree}, {made(gds)}"),
        ]
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")

    for key, sides in spread.items():
        print(f"trip {key[0]} {key[1]:g} V: " + ", ".join(
            f"{side} {mean:.1f} mV ({low:.1f} to {high:.1f})" for side, (mean, low, high) in sides.items()))
    for corner, window in found.items():
        print(f"window {corner}: {window['earliest']:g} to {window['latest']:g} ns")
    print(f"wake at tt: {(first_valid - release) * 1e9:.1f} ns from the first release")
    for path in drawn:
        print(f"datasheet: wrote {show(path)} ({os.path.getsize(path) // 1024} kB)")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The stock OpenROAD flow of rx_ctrl, timed afterwards one library corner at a time."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikpad.figures import number  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
STA_SCRIPT = FLOW / "sta.tcl"
SDC = FLOW / "constraint.sdc"
CORNERS = ("slow", "fast")
# Leakage is taken from the fast library at 100 C, the hottest view it has, because a
# -40 C view leaks about a thousand times less than the top of the 85 C range.
LEAKAGE_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"
CORES = 2


class FlowError(Exception):
    pass


# report reading

def route_violations(log_text, drc_report_text):
    """Violations left by the last detailed route, as its log counts them and its report lists them."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.", log_text)
    if not counts:
        raise FlowError("the detailed route log counts no violations")
    final = number(counts[-1], "detailed route violations", FlowError)
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, re.MULTILINE))
    if listed != final:
        raise FlowError(f"the detailed route log counts {final:g} violations, its report lists {listed}")
    return int(final)


def antenna_violations(log_text):
    """Nets that break the antenna rule in the last check after detailed routing."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", log_text)
    if not counts:
        raise FlowError("the detailed route log has no antenna check")
    return int(number(counts[-1], "antenna net violations", FlowError))


def worst_slack(report_text, what):
    """The least slack of the paths in a report_checks report, one for each path group."""
    starts = len(re.findall(r"^Startpoint: ", report_text, re.MULTILINE))
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", report_text, re.MULTILINE)
    if not slacks:
        raise FlowError(f"the {what} report has no slack")
    if len(slacks) != starts:
        raise FlowError(f"the {what} report has {starts} paths and {len(slacks)} slacks")
    return min(number(slack, f"{what} slack", FlowError) for slack in slacks)


def leakage_nw(power_text):
    """The leakage column of report_power's total row, in nW."""
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", power_text, re.MULTILINE)
    if not header:
        raise FlowError("the power report has no Group/Leakage header")
    units = re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", power_text, re.MULTILINE)
    if not units:
        raise FlowError("the power report is not in watts")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", power_text, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"the power report has {len(totals)} total rows")
    watts = number(totals[0][2], "leakage", FlowError)
    if watts < 0:
        raise FlowError(f"negative leakage {watts!r}")
    return watts * 1e9


def flow_time(time_text):
    """Wall and CPU seconds from /usr/bin/time -f '%e %U %S'."""
    fields = time_text.split()
    if len(fields) != 3:
        raise FlowError(f"unreadable time record: {time_text!r}")
    wall, user, system = (number(field, "flow time", FlowError) for field in fields)
    return wall, user + system


def figures(setup, hold, leakage):
    """The printed figures from each corner's worst setup and hold slack and the leakage."""
    for corner in CORNERS:
        if corner not in setup or corner not in hold:
            raise FlowError(f"no slack at the {corner} corner")
    found = {
        "setup_slack_ns": min(setup[corner] for corner in CORNERS),
        "hold_slack_ns": min(hold[corner] for corner in CORNERS),
        "leakage_nw": leakage,
    }
    for corner in CORNERS:
        found[f"setup_slack_{corner}_ns"] = setup[corner]
        found[f"hold_slack_{corner}_ns"] = hold[corner]
    return found


def read(path, what):
    if not path.is_file():
        raise FlowError(f"no {what}: {path}")
    return path.read_text(errors="replace")


# running

def make_variables(work, names):
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    command += [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not read the flow's variables: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    for name in names:
        if not found.get(name):
            raise FlowError(f"the flow sets no {name}")
    return found


def run_flow(work):
    # make runs in the run folder, not with -C $FLOW_HOME, because the flow's scripts
    # write into their working folder
    command = ["/usr/bin/time", "-f", "%e %U %S", "-o", str(work / "time.txt"),
               "make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (exit {result.returncode}), see {work / 'make.log'}")
    return flow_time(read(work / "time.txt", "time record"))


def run_sta(work, results, corner, liberty):
    reports = work / "sta" / corner
    reports.mkdir(parents=True)
    environment = dict(os.environ,
                       RX_CTRL_ODB=str(results / "6_final.odb"),
                       RX_CTRL_SPEF=str(results / "6_final.spef"),
                       RX_CTRL_LIBERTY=liberty,
                       RX_CTRL_SDC=str(SDC),
                       RX_CTRL_REPORTS=str(reports))
    for name in ("RX_CTRL_ODB", "RX_CTRL_SPEF", "RX_CTRL_LIBERTY"):
        read(Path(environment[name]), name.lower())
    with open(reports / "sta.log", "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(STA_SCRIPT)],
                                cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed, see {reports / 'sta.log'}")
    return reports


def main():
    for name in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    wall, cpu = run_flow(work)
    paths = make_variables(work, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(paths["RESULTS_DIR"])
    read(results / "6_final.gds", "routed GDS")

    route_log = read(Path(paths["LOG_DIR"]) / "5_2_route.log", "detailed route log")
    drc_report = read(Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt", "detailed route DRC report")
    violations = route_violations(route_log, drc_report) + antenna_violations(route_log)

    setup, hold = {}, {}
    for corner in CORNERS:
        liberty = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"the {corner} corner has {len(liberty)} Liberty files, not one")
        reports = run_sta(work, results, corner, liberty[0])
        setup[corner] = worst_slack(read(reports / "setup.rpt", f"{corner} setup report"), f"{corner} setup")
        hold[corner] = worst_slack(read(reports / "hold.rpt", f"{corner} hold report"), f"{corner} hold")
    reports = run_sta(work, results, "leakage", str(Path(os.environ["PDK_ROOT"]) / LEAKAGE_LIBERTY))
    leakage = leakage_nw(read(reports / "power.rpt", "hot fast power report"))

    print(f"violations = {violations}")
    for name, value in figures(setup, hold, leakage).items():
        print(f"{name} = {value:.4f}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

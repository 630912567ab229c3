#!/usr/bin/env python3
"""Size the bench sensor's coupling capacitors at tt and write benches/coupling.inc."""
import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SENSOR_V = 1.6
TARGETS_MV = (100.0, 75.0)
FIRST_GUESS = 14e-15
TOLERANCE_MV = 0.3
MAX_CHECKS = 3
FIGURES = ("rise_mv", "fall_mv", "pre_max_v")


class CouplingError(Exception):
    pass


DECK = """coupling: pad step of one rx_slice from the bench sensor at tt

.include {header}
.include {root}/circuits/rx_slice.spice

* supplies
vvdda vdda 0 {{vdd}}
vvdig vdig 0 {{vdd}}

* clock and controls through kit cells
vclock clock_raw 0 pulse(0 {{vdd}} 49.9n 0.2n 0.2n 49.8n 100n)
xclk clock_raw 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4
vpreset preset_raw 0 pwl(0 {{vdd}} 100n {{vdd}} 100.2n 0)
xpreset preset_raw 0 0 vdig vdig preset sky130_fd_sc_hd__buf_2
vpower_down pd_raw 0 0
xpd pd_raw 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
vfast fast_raw 0 0
xfast fast_raw 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2

* sensor: up at 225 ns, down at 325 ns, after a self-set cycle
vsensor sensor 0 pwl(0 0 225n 0 227n {sensor} 325n {sensor} 327n 0)
rsensor sensor electrode 5k
ccouple electrode pad {capacitance:.6g}

xdut vdda 0 pad clk pd fast preset up_b dn_b hit_up hit_dn rx_slice
cplate pad 0 173f $ 48 um met5 plate over the met4 shield

* tree input and wire
xtree_up 0 up_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtree_dn 0 dn_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_up up_b 0 40f
cwire_dn dn_b 0 40f
chit_up hit_up 0 5f
chit_dn hit_dn 0 5f

.csparam half={{vdd/2}}

.control
set num_threads=1
save v(clk) v(pad) v(xdut.xcore.pre)
tran 0.05n 360n

* The pad is read 1 ns before the clock crosses half supply, so the
* amplifiers' kickback is not part of the step.
let missing = 0
let k = 0
while k lt 2
  let sensor_edge = 225e-9 + 100e-9*k
  let before = sensor_edge - 0.1e-9
  let clock_edge = -1
  meas tran clock_edge when v(clk)=$&half rise=1 from=$&sensor_edge
  if clock_edge lt 0
    let missing = missing + 1
    let clock_edge = sensor_edge + 25e-9
  end
  let after = clock_edge - 1e-9
  let pad_before = -999
  let pad_after = -999
  let pre_max = -999
  meas tran pad_before find v(pad) at=$&before
  meas tran pad_after find v(pad) at=$&after
  meas tran pre_max max v(xdut.xcore.pre) from=$&before to=$&after
  if pad_before lt -900 or pad_after lt -900 or pre_max lt -900
    let missing = missing + 1
  end
  if k eq 0
    let rise_mv = (pad_after - pad_before)*1e3
    let pre_worst = pre_max
  else
    let fall_mv = (pad_after - pad_before)*1e3
    if pre_max gt pre_worst
      let pre_worst = pre_max
    end
  end
  let k = k + 1
end

if missing gt 0
  echo "coupling: $&missing measures found nothing"
  quit 1
end
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "pre_max_v = $&pre_worst"
.endc

.end
"""


def parse_figures(text, names=FIGURES):
    """Return the last value printed as `name = number` for each name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise CouplingError(f"{match.group(1)} is not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise CouplingError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CouplingError(f"ngspice printed no {', '.join(missing)}")
    return found


def pad_step_mv(figures, vdd):
    """Mean step size of the rising and falling sensor edges, after checking the pad floated."""
    rise, fall = figures["rise_mv"], figures["fall_mv"]
    if rise <= 0 or fall >= 0:
        raise CouplingError(f"pad steps have the wrong sign: rise {rise} mV, fall {fall} mV")
    if figures["pre_max_v"] > vdd / 2:
        raise CouplingError(f"pre reached {figures['pre_max_v']} V, so the pad was not floating")
    return (rise - fall) / 2


def solve_capacitance(capacitance, step_mv, target_mv, sensor_v=SENSOR_V):
    """Coupling capacitor for target_mv, from one run that gave step_mv with capacitance.

    The pad is a divider of the coupling capacitor and the pad node, so the node's
    effective capacitance follows from the run and the target is solved on it.
    """
    swing_mv = sensor_v * 1e3
    if not 0 < step_mv < swing_mv or not 0 < target_mv < swing_mv or capacitance <= 0:
        raise CouplingError(f"no divider gives {step_mv} mV from {capacitance} F")
    node = capacitance * (swing_mv / step_mv - 1)
    return node * target_mv / (swing_mv - target_mv)


def start_run(work, name, capacitance, header):
    deck = os.path.join(work, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=header, root=ROOT, sensor=SENSOR_V,
                                 capacitance=capacitance))
    log = open(os.path.join(work, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish_run(run, vdd):
    process, log = run
    code = process.wait()
    log.close()
    with open(log.name) as handle:
        text = handle.read()
    if code != 0:
        raise CouplingError(f"ngspice failed with exit {code}, see {log.name}")
    figures = parse_figures(text)
    return figures, pad_step_mv(figures, vdd)


def format_farads(capacitance):
    return f"{capacitance * 1e15:.2f}f"


def round_farads(capacitance):
    """The value exactly as the include file will carry it."""
    return round(capacitance * 1e15, 2) * 1e-15


def write_include(path, values, checks):
    lines = ["* generated by scripts/coupling.py at tt (1.8 V, 27 C) on one rx_slice with its tree load, "
             "used at every corner"]
    for target in values:
        figures, step = checks[target]
        lines.append(f"* {target:.0f} mV: checked {step:.2f} mV "
                     f"(rise {figures['rise_mv']:.2f}, fall {figures['fall_mv']:.2f})")
    for target, capacitance in values.items():
        lines.append(f".param coupling_{target:.0f}mv={format_farads(capacitance)}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(ROOT, "build/coupling"))
    parser.add_argument("--output", default=os.path.join(ROOT, "benches/coupling.inc"))
    options = parser.parse_args()
    work = os.path.abspath(options.work)
    os.makedirs(work, exist_ok=True)

    header = os.path.join(work, "tt.spice")
    text = subprocess.run([sys.executable, os.path.join(ROOT, "scripts/corner.py"), "tt"],
                          check=True, capture_output=True, text=True).stdout
    with open(header, "w") as handle:
        handle.write(text)
    vdd = float(re.search(r"^\.param vdd=(\S+)", text, re.M).group(1))

    # first run at the plan's estimate
    figures, step = finish_run(start_run(work, "guess", FIRST_GUESS, header), vdd)
    print(f"guess {format_farads(FIRST_GUESS)}: {step:.3f} mV")
    values = {target: solve_capacitance(FIRST_GUESS, step, target) for target in TARGETS_MV}

    # check runs, both targets at once, re-solved from the last check when outside tolerance
    checks = {}
    pending = list(TARGETS_MV)
    for attempt in range(MAX_CHECKS):
        values.update({target: round_farads(values[target]) for target in pending})
        runs = {target: start_run(work, f"check{target:.0f}_{attempt}", values[target], header)
                for target in pending}
        for process, _ in runs.values():
            process.wait()
        for target in pending:
            checks[target] = finish_run(runs[target], vdd)
            print(f"check {target:.0f} mV, {format_farads(values[target])}: {checks[target][1]:.3f} mV")
        pending = [target for target in pending if abs(checks[target][1] - target) > TOLERANCE_MV]
        for target in pending:
            values[target] = solve_capacitance(values[target], checks[target][1], target)
        if not pending:
            break
    if pending:
        raise CouplingError(f"no capacitor within {TOLERANCE_MV} mV of {pending} mV after {MAX_CHECKS} checks")

    write_include(options.output, values, checks)
    for target in TARGETS_MV:
        print(f"coupling_{target:.0f}mv = {format_farads(values[target])}")


if __name__ == "__main__":
    try:
        main()
    except CouplingError as error:
        sys.exit(f"coupling: {error}")

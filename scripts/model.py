#!/usr/bin/env python3
"""The model bench: block runs at signoff's corner, then the bit error rate and the 50% step."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from mikpad import model  # noqa: E402
from mikpad.figures import printed  # noqa: E402

# Mismatch is off in signoff's header for a row without samples. Each slice sample runs
# under a copy of the header with the kit's mismatch switch on and its own seed, 1 to 10,
# the seeds that signoff gives its first ten samples of a row.
SEEDS = range(1, 11)
WINDOW_FLOOR_MV = 20
WINDOW_CEILING_MV = 150
SENSOR_V_PER_MV = 1.6 / 100
SEARCH_RUNS = 16
SEARCH_RESOLUTION_MV = 1.0
NOMINAL_CORNER = "tt"


class RunError(model.ModelError):
    pass


def environment():
    try:
        return {name: os.environ["SIGNOFF_" + name] for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD")}
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set; run the bench through signoff") from None


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None


def mismatch_header(header, seed):
    """signoff's header with the kit's mismatch switched on and the seed set."""
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", header)
    text, seeded = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise RunError("the header has no single mismatch switch and seed option to set")
    return text


def deck(title, header_path, netlist_path, body, replace=(), params=""):
    """A run deck: signoff's header and cells first, so that later copies of the cells are ignored."""
    lines = body.splitlines()[1:]
    text = "\n".join(lines).replace("$ROOT", ROOT)
    for old, new in replace:
        if text.count(old) != 1:
            raise RunError(f"{title}: the deck has no single line {old!r}")
        text = text.replace(old, new)
    return f"{title}\n.include {header_path}\n.include {netlist_path}\n{params}{text}\n"


def simulate(folder, name, text):
    """Runs one deck with ngspice in the run folder and returns its output."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"(?m)^\s*Error", output):
        raise RunError(f"ngspice failed on {name}, see {name}.log")
    return output


def figures(output, names):
    return printed(output, names, RunError)


def ladder_spacing(env):
    body = read(os.path.join(ROOT, "benches/model/ladder_op.sp"))
    text = deck("model ladder", env["HEADER"], env["NETLIST"], body)
    return figures(simulate(env["DIR"], "ladder", text), ("spacing_hi_mv", "spacing_lo_mv", "vmid_v"))


def slice_trips(env):
    """Trip points of ten seeded slices, each by the trip bench's search with a 150 mV window."""
    body = read(os.path.join(ROOT, "benches/trip.sp"))
    header = read(env["HEADER"])
    trips = {"up": [], "dn": []}
    for seed in SEEDS:
        header_path = os.path.join(env["DIR"], f"header_seed{seed}.spice")
        with open(header_path, "w") as handle:
            handle.write(mismatch_header(header, seed))
        text = deck(f"model slice sample, seed {seed}", header_path, env["NETLIST"], body,
                    [(".param trip_ceiling_mv=80", f".param trip_ceiling_mv={WINDOW_CEILING_MV}")])
        found = figures(simulate(env["DIR"], f"trip_seed{seed}", text), ("trip_up_mv", "trip_dn_mv"))
        trips["up"].append(found["trip_up_mv"])
        trips["dn"].append(found["trip_dn_mv"])
    return trips


def noise(env):
    names = ("pad_noise_uv", "ref_hi_noise_uv", "ref_lo_noise_uv")
    body = read(os.path.join(ROOT, "benches/model/pad_noise.sp"))
    found = figures(simulate(env["DIR"], "pad_noise", deck("model pad noise", env["HEADER"], env["NETLIST"], body)),
                    names)
    body = read(os.path.join(ROOT, "benches/model/front_noise.sp"))
    front = figures(simulate(env["DIR"], "front_noise", deck("model front noise", env["HEADER"], env["NETLIST"], body)),
                    ("front_noise_uv", "front_tail_ua", "front_drain_v"))
    found.update(front)
    return found


MACRO_NAMES = ("up_level", "dn_level", "up_quiet", "dn_quiet",
               "step_up_min_mv", "step_up_max_mv", "step_dn_min_mv", "step_dn_max_mv")


def macro_step(env, body, run, up_mv, dn_mv):
    params = f".param amp_up={up_mv * SENSOR_V_PER_MV:.6f} amp_dn={dn_mv * SENSOR_V_PER_MV:.6f}\n"
    text = deck("model macro step", env["HEADER"], env["NETLIST"], body, params=params)
    found = figures(simulate(env["DIR"], f"macro_step{run}", text), MACRO_NAMES)
    if found["up_quiet"] > float(env["VDD"]) / 2 or found["dn_quiet"] > float(env["VDD"]) / 2:
        raise RunError(f"macro step run {run}: the opposite output fired")
    return found


class Search:
    """Bisection of the sensor swing for the step at which an output first fires."""

    def __init__(self, name, centre_mv):
        self.name = name
        self.low = max(float(WINDOW_FLOOR_MV), centre_mv - 15)
        self.high = min(float(WINDOW_CEILING_MV), centre_mv + 15)
        self.missed_mv = None
        self.detected_mv = None
        self.low_tested = False
        self.high_tested = False

    def next(self):
        if self.high - self.low >= SEARCH_RESOLUTION_MV:
            return (self.low + self.high) / 2
        if not self.high_tested:
            return self.high
        if not self.low_tested:
            return self.low
        return None

    def record(self, swing_mv, fired, step_mv):
        if fired:
            self.high, self.high_tested, self.detected_mv = swing_mv, True, step_mv
            if swing_mv <= self.low:
                self.low, self.low_tested = float(WINDOW_FLOOR_MV), False
        else:
            self.low, self.low_tested, self.missed_mv = swing_mv, True, step_mv
            if swing_mv >= self.high:
                self.high, self.high_tested = float(WINDOW_CEILING_MV), False
        if (fired and swing_mv <= WINDOW_FLOOR_MV) or (not fired and swing_mv >= WINDOW_CEILING_MV):
            raise RunError(f"the macro's {self.name} step lies outside {WINDOW_FLOOR_MV} to {WINDOW_CEILING_MV} mV")

    def result(self):
        if self.missed_mv is None or self.detected_mv is None:
            raise RunError(f"the {self.name} search did not close")
        return model.half_step(self.missed_mv, self.detected_mv)


def search_steps(centres_mv, judge):
    """Both searches run together, one run per step pair, each bracket on its own centre
    (up, dn); judge(run, up_mv, dn_mv) gives (up fired, up pad step, dn fired, dn pad step)."""
    up, dn = Search("up", centres_mv[0]), Search("dn", centres_mv[1])
    last = {"up": up.low, "dn": dn.low}
    for run in range(SEARCH_RUNS):
        up_next, dn_next = up.next(), dn.next()
        if up_next is None and dn_next is None:
            return up.result(), dn.result(), run
        up_mv = last["up"] if up_next is None else up_next
        dn_mv = last["dn"] if dn_next is None else dn_next
        up_fired, up_step, dn_fired, dn_step = judge(run, up_mv, dn_mv)
        if up_next is not None:
            up.record(up_mv, up_fired, up_step)
        if dn_next is not None:
            dn.record(dn_mv, dn_fired, dn_step)
        last = {"up": up_mv, "dn": dn_mv}
    raise RunError(f"the search did not close in {SEARCH_RUNS} runs")


def macro_trips(env, centres_mv):
    """The nominal macro's up and dn steps, all four pads stepped together, each search
    bracketing the model's prediction first, so that a moved threshold costs no extra runs."""
    vdd = float(env["VDD"])
    body = read(os.path.join(ROOT, "benches/model/macro_step.sp"))

    def judge(run, up_mv, dn_mv):
        found = macro_step(env, body, run, up_mv, dn_mv)
        return (found["up_level"] > vdd / 2, (found["step_up_min_mv"] + found["step_up_max_mv"]) / 2,
                found["dn_level"] > vdd / 2, (found["step_dn_min_mv"] + found["step_dn_max_mv"]) / 2)

    return search_steps(centres_mv, judge)


def main():
    try:
        env = environment()
        spacing = ladder_spacing(env)
        trips = slice_trips(env)
        found = noise(env)
        front_mv = found["front_noise_uv"] / 1000
        sides = {}
        for side, spacing_name, reference in (("up", "spacing_hi_mv", "ref_hi_noise_uv"),
                                              ("dn", "spacing_lo_mv", "ref_lo_noise_uv")):
            mean, sigma = model.offset_statistics(trips[side], spacing[spacing_name])
            if sigma <= 0:
                raise RunError(f"the {side} samples are all equal, so mismatch did not act")
            sides[side] = {
                "spacing_mv": spacing[spacing_name],
                "offset_mean_mv": mean,
                "offset_sigma_mv": sigma,
                "noise_mv": model.amplifier_noise_mv(found["pad_noise_uv"] / 1000, found[reference] / 1000, front_mv),
            }
        ber = model.ber_log10(sides["up"], sides["dn"])

        for side in ("up", "dn"):
            values = sides[side]
            high, low = model.worst_thresholds(values["spacing_mv"], values["offset_mean_mv"], values["offset_sigma_mv"])
            print(f"spacing_{side}_mv = {values['spacing_mv']:.3f}")
            print(f"offset_{side}_mean_mv = {values['offset_mean_mv']:.3f}")
            print(f"offset_{side}_sigma_mv = {values['offset_sigma_mv']:.3f}")
            print(f"trip_{side}_lowest_mv = {min(trips[side]):.3f}")
            print(f"trip_{side}_highest_mv = {max(trips[side]):.3f}")
            print(f"threshold_{side}_worst_mv = {high:.3f}")
            print(f"threshold_{side}_least_mv = {low:.3f}")
            print(f"noise_estimate_{side}_mv = {values['noise_mv']:.4f}")
        print(f"pad_noise_estimate_uv = {found['pad_noise_uv']:.1f}")
        print(f"ref_hi_noise_estimate_uv = {found['ref_hi_noise_uv']:.1f}")
        print(f"ref_lo_noise_estimate_uv = {found['ref_lo_noise_uv']:.1f}")
        print(f"front_noise_estimate_uv = {found['front_noise_uv']:.1f}")
        print(f"samples = {len(trips['up'])}")
        # adding zero turns a rate that rounds to one into 0.00, not -0.00
        print(f"ber_log10 = {round(ber, 2) + 0.0:.2f}")

        if env["CORNER"] == NOMINAL_CORNER:
            predicted = {side: model.step50_mv(model.threshold_mv(values["spacing_mv"], values["offset_mean_mv"]),
                                               values["noise_mv"]) for side, values in sides.items()}
            macro_up, macro_dn, runs = macro_trips(env, (predicted["up"], predicted["dn"]))
            errors = []
            for side, macro in (("up", macro_up), ("dn", macro_dn)):
                predicted_mv = predicted[side]
                errors.append(abs(predicted_mv - macro))
                print(f"step50_{side}_model_mv = {predicted_mv:.3f}")
                print(f"step50_{side}_macro_mv = {macro:.3f}")
            print(f"macro_search_runs = {runs}")
            print(f"step50_error_mv = {max(errors):.3f}")
    except model.ModelError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()

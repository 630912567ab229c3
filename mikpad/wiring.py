"""Wiring capacitance read from an extracted netlist."""
import re

from mikpad.figures import number

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class WiringError(ValueError):
    pass


def farads(text):
    """A SPICE capacitance value (2.4e-18, 3.1f, 0.2p) in farads."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnua]?)f?", text.strip().lower())
    if not match:
        raise WiringError(f"capacitance is not a number: {text!r}")
    value = number(match.group(1), "capacitance", WiringError) * SUFFIXES.get(match.group(2), 1.0)
    if value < 0:
        raise WiringError(f"negative capacitance: {text!r}")
    return value


def capacitors(text):
    """Every capacitor of a netlist as (node, node, farads); continuation lines are joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WiringError(f"capacitor line cut short: {line!r}")
        found.append((fields[1], fields[2], farads(fields[3])))
    if not found:
        raise WiringError("the netlist holds no capacitor")
    return found


def total(caps, net):
    """All capacitance from net to every other node."""
    return sum(value for a, b, value in caps if (a == net) != (b == net))


def between(caps, first, second):
    return sum(value for a, b, value in caps if {a, b} == {first, second})


def nets(caps):
    return {node for a, b, _ in caps for node in (a, b)}


PADS = ("pad0", "pad1", "pad2", "pad3")
NEIGHBOURS = (("pad0", "pad1"), ("pad1", "pad2"), ("pad2", "pad3"), ("pad3", "pad0"))
# the plate alone over the shield, from the kit's Magic table (met5 over met4: 68.33 aF/um2
# of area and 82.82 aF/um of edge)
PLATE_UM = 48.0
PLATE_FF = (PLATE_UM ** 2 * 68.33 + 4 * PLATE_UM * 82.82) / 1000


def clocked(name):
    """Nets that the macro adds and that move with the clock: its clocks and the tree's nodes."""
    return name in ("clk", "clk_s") or name.startswith("xtree_")


def pad_budget(macro, single):
    """Budget figures of the four pad nodes, from the macro's and one slice's capacitors."""
    missing = [pad for pad in PADS if total(macro, pad) == 0]
    if missing or total(single, "pad") == 0:
        raise WiringError(f"no wiring on {', '.join(missing) or 'the slice pad'}")
    own = total(single, "pad")
    wiring = {pad: total(macro, pad) for pad in PADS}
    added = {pad: value - own for pad, value in wiring.items()}
    mean = sum(wiring.values()) / len(wiring)
    pairs = {f"{a}_{b}": between(macro, a, b) for a, b in NEIGHBOURS}
    worst_pair = max(pairs, key=pairs.get)
    # the slice's own clock is clk_s in the macro, and its coupling inside the slice is not the macro's
    own_clock = between(single, "pad", "clk")
    to_clocked = {(pad, net): between(macro, pad, net) - (own_clock if net == "clk_s" else 0.0)
                  for pad in PADS for net in nets(macro) if clocked(net)}
    worst_clocked = max(to_clocked, key=to_clocked.get) if to_clocked else None
    return {
        "slice_pad_wiring_ff": own * 1e15,
        "plate_route_ff": {pad: value * 1e15 for pad, value in added.items()},
        "route_ff": {pad: value * 1e15 - PLATE_FF for pad, value in added.items()},
        "pad_wiring_spread_pct": (max(wiring.values()) - min(wiring.values())) / mean * 100,
        "pad_pair_ff": {name: value * 1e15 for name, value in pairs.items()},
        "worst_pair": worst_pair,
        "pad_clocked_ff": to_clocked[worst_clocked] * 1e15 if worst_clocked else 0.0,
        "worst_clocked": worst_clocked,
    }

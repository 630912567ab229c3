#!/usr/bin/env python3
"""Draws slice_core: writes its GDS and, with --png, a picture of it."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.amplifier import draw_amplifier, draw_latch  # noqa: E402
from layout.cancel import draw_cancel  # noqa: E402
from layout.control import draw_control  # noqa: E402
from layout.devices import Drawing, command_line  # noqa: E402
from layout.precharge import draw_precharge  # noqa: E402
from layout.replica import draw_replicas  # noqa: E402

AXIS = 22.3
AMP_Y = 31.5
AMP_WIDTH = 13.0
AMP_HEIGHT = 18.0
AXIS_GAP = 2.0
LATCH_WIDTH = 6.3
LATCH_GAP = 1.5
LATCH_RISE = 9.3
PRECHARGE_PAD_X = 7.085
PRECHARGE_BOTTOM = 18.93
CONTROL_X = 33.5
# the dummies left of the precharge gates, their spurs between the gates and the lowest channel
CANCEL_X = 4.6
CANCEL_Y = 19.1
REPLICA_WIDTH = 26.0
# trimmed from the extracted node capacitances (make replica) to half the pad node
REPLICA_HEIGHTS = (45.3, 45.1)
REPLICA_GAP = 4.0
REPLICA_Y = AMP_Y + AMP_HEIGHT + 3.5
RAIL = 0.48
TRUNK = 1.0
# the pad's landing on met5, past the lid's top edge by the met5 spacing
LANDING = 2.0
LANDING_SPACE = 1.6
# escapes above the amplifiers, out to the right past the lid
EXIT_X = 55.0
CLOCK_TRACK = 50.3
UP_TRACK = 51.0
DN_TRACK = 51.7
PRESET_TRACK = 13.3


def up(drawing, spot, top):
    """Stacks vias from a port spot up to top and returns the spot's x and y."""
    layer, x, y = spot
    if layer != top:
        drawing.via(x, y, layer, top, horizontal=False)
    return x, y


def dogleg(drawing, start, level, end):
    """met4 down from start to level, met3 across, and met4 on to end, with via3 at both turns."""
    (x1, y1), (x2, y2) = start, end
    drawing.wire("met4", x1, y1, x1, level)
    drawing.via(x1, level, "met3", "met4")
    drawing.wire("met3", x1, level, x2, level)
    drawing.via(x2, level, "met3", "met4")
    drawing.wire("met4", x2, level, x2, y2)


def draw(drawing):
    d = drawing
    labels = {}

    # placement
    up_x = AXIS - AXIS_GAP / 2 - AMP_WIDTH
    dn_x = AXIS + AXIS_GAP / 2
    amp_up = draw_amplifier(d, up_x, AMP_Y)
    amp_dn = draw_amplifier(d, dn_x, AMP_Y, mirror=True)
    latch_up = draw_latch(d, up_x - LATCH_GAP - LATCH_WIDTH, AMP_Y + LATCH_RISE)
    latch_dn = draw_latch(d, dn_x + AMP_WIDTH + LATCH_GAP, AMP_Y + LATCH_RISE)
    gates = draw_precharge(d, AXIS - PRECHARGE_PAD_X, PRECHARGE_BOTTOM)
    control = draw_control(d, CONTROL_X, 0)
    lid_x = AXIS - REPLICA_GAP / 2 - REPLICA_WIDTH - 3.0
    tabs = (amp_up["in_b"][1], amp_dn["in_b"][1])
    replicas = draw_replicas(d, lid_x, REPLICA_Y, REPLICA_WIDTH, REPLICA_HEIGHTS, REPLICA_GAP, tabs,
                             amp_up["in_b"][2], AXIS)

    # amplifier row rails, joined across the gaps and out to the trunks
    row_left, row_right = lid_x + 1.3 - TRUNK / 2, dn_x + AMP_WIDTH + LATCH_GAP + LATCH_WIDTH + 1.5 + TRUNK / 2
    low, high = AMP_Y + 0.4, AMP_Y + AMP_HEIGHT - 0.495
    d.box("met1", row_left, low - RAIL / 2, row_right - TRUNK, low + RAIL / 2)
    d.box("met1", up_x - LATCH_GAP - LATCH_WIDTH, high - RAIL / 2, row_right, high + RAIL / 2)
    for latch in (latch_up, latch_dn):
        x, y = up(d, latch["vssa"], "met2")
        d.wire("met2", x, y, x, low)
        d.via(x, low, "met1", "met2", horizontal=False)
        x, y = up(d, latch["vsw"], "met2")
        d.wire("met2", x, y, x, high)
        d.via(x, high, "met1", "met2", horizontal=False)

    # vssa: a trunk from the lid's tie down the left edge to the rail along the bottom
    trunk_x = lid_x + 1.3
    d.wire("met4", trunk_x, replicas["vssa"][2], trunk_x, 0.33, TRUNK)
    d.via(trunk_x, low, "met1", "met4")
    d.via(trunk_x, 0.33, "met3", "met4")
    for spot in (gates["vssa"], control["vssa"]):
        up(d, spot, "met3")
    d.wire("met3", trunk_x, 0.33, control["vssa"][1], 0.33, 0.6)
    labels["vssa"] = ("met4", trunk_x, 10.0)
    labels["vssa_left"], labels["vssa_right"] = replicas["tie_left"], replicas["tie_right"]

    # vsw: a trunk down the right edge to the header and the precharge inverters
    vsw_x = row_right - TRUNK / 2
    bottom_vsw = gates["vsw"][2]
    d.wire("met4", vsw_x, high, vsw_x, bottom_vsw, TRUNK)
    d.via(vsw_x, high, "met1", "met4")
    d.via(vsw_x, bottom_vsw, "met3", "met4")
    up(d, gates["vsw"], "met3")
    d.wire("met3", gates["vsw"][1], bottom_vsw, vsw_x, bottom_vsw, 0.6)
    x, y = up(d, control["vsw"], "met4")
    d.wire("met4", x, y, x, bottom_vsw, 0.6)
    d.via(x, bottom_vsw, "met3", "met4")
    d.wire("met3", vsw_x, bottom_vsw, x, bottom_vsw, 0.6)

    # vdda: the header's source and the precharge wells' ring
    rail_y = 2.0
    for spot in (gates["vdda"], control["vdda"]):
        x, y = up(d, spot, "met4")
        d.wire("met4", x, y, x, rail_y)
        d.via(x, rail_y, "met3", "met4")
    d.wire("met3", gates["vdda"][1], rail_y, control["vdda"][1], rail_y, 0.6)
    labels["vdda"] = ("met3", gates["vdda"][1] + 2.0, rail_y)

    # pad: up the axis from the pad gates to both amplifiers' a inputs, and on between the amplifiers
    # and the plates to the landing past the lid
    pad_x, pad_y = up(d, gates["pad"], "met4")
    in_up, in_dn = amp_up["in_a"], amp_dn["in_a"]
    landing_y = replicas["top"] + LANDING_SPACE + LANDING / 2
    d.wire("met4", pad_x, pad_y, pad_x, landing_y)
    d.via(pad_x, in_up[2], "met3", "met4")
    for spot in (in_up, in_dn):
        up(d, spot, "met3")
    d.wire("met3", in_up[1], in_up[2], in_dn[1], in_dn[2])
    labels["pad"] = ("met4", pad_x, pad_y + 3.0)
    labels["landing"] = ("met4", pad_x, landing_y)

    # replicas: from each b input down past the amplifier's edge and across to its precharge gate,
    # so the route crosses no part of the amplifier on met3
    route_y = AMP_Y - 0.8
    for amp, net in ((amp_up, "ref_hi"), (amp_dn, "ref_lo")):
        dogleg(d, up(d, amp["in_b"], "met4"), route_y, up(d, gates[net], "met4"))

    # clock to both amplifiers, and out over the DN amplifier with a dummy spur over the UP one.
    # The clock crosses each input node once on met3: the pad column here, the ref_lo tab on the
    # way out and the ref_hi tab on the spur. Neither leg crosses the pad column again, so the
    # pad and both replicas take about the same kick per farad.
    clock_up, clock_dn = up(d, amp_up["clk"], "met3"), up(d, amp_dn["clk"], "met3")
    d.wire("met3", clock_up[0], clock_up[1], clock_dn[0], clock_dn[1])
    for (x, y), end in ((clock_up, tabs[0] - 1.0), (clock_dn, EXIT_X)):
        d.wire("met2", x, y, x, CLOCK_TRACK)
        d.via(x, CLOCK_TRACK, "met2", "met3")
        d.wire("met3", x, CLOCK_TRACK, end, CLOCK_TRACK)
    labels["clk"] = ("met3", EXIT_X, CLOCK_TRACK)

    # kick-cancelling dummies: the clock down from the UP amplifier's stub, each input's spur
    # across from its route to the gates
    _, stub_x, stub_y = amp_up["clk_stub"]
    cancel = draw_cancel(d, CANCEL_X, CANCEL_Y, stub_x)
    d.wire("met2", stub_x, stub_y, stub_x, cancel["clk"][2])
    for net, route_x in (("ref_hi", gates["ref_hi"][1]), ("pad", pad_x), ("ref_lo", gates["ref_lo"][1])):
        _, x, y = cancel[net]
        d.wire("met3", x, y, route_x, y)
        d.via(route_x, y, "met3", "met4")

    # decisions to the latches
    outputs = {"up_p": amp_up["out_a"], "up_n": amp_up["out_b"], "dn_p": amp_dn["out_b"], "dn_n": amp_dn["out_a"]}
    decisions = (("up_p", latch_up["s"], AMP_Y + 11.0), ("up_n", latch_up["r"], AMP_Y + 13.5),
                 ("dn_p", latch_dn["s"], AMP_Y + 13.5), ("dn_n", latch_dn["r"], AMP_Y + 11.0))
    for net, latch, track in decisions:
        ox, oy = up(d, outputs[net], "met4")
        lx, ly = up(d, latch, "met4")
        d.wire("met4", lx, ly, lx, track)
        d.via(lx, track, "met3", "met4")
        if abs(oy - track) > 1e-6:
            d.via(ox, track, "met3", "met4")
        d.wire("met3", ox, track, lx, track)

    # decisions and pre down to the self-setting gate, one channel each above the gates
    # pre takes the lowest channel, far from the replica routes above the others, because it
    # falls while pad and replicas float and would kick the replicas more per farad than the pad
    channels = {"pre": 26.7, "up_p": 27.4, "up_n": 28.1, "dn_p": 28.8, "dn_n": 29.5}
    starts = {net: spot[1:] for net, spot in outputs.items()}
    starts["pre"] = up(d, gates["pre"], "met4")
    for net, channel in channels.items():
        dogleg(d, starts[net], channel, up(d, control[net], "met4"))

    # outputs out to the right above the amplifiers. up_b crosses the pad column and the ref_lo tab
    # on met2, dn_b crosses the ref_lo tab on met2 under the dn_p track, and neither runs along them.
    x, y = amp_up["buf_a"][1:]
    hop_x = tabs[1] + 0.8
    d.path("met2", [(x, y), (x, UP_TRACK), (hop_x, UP_TRACK)])
    d.via(hop_x, UP_TRACK, "met2", "met3")
    d.wire("met3", hop_x, UP_TRACK, EXIT_X, UP_TRACK)
    labels["up_b"] = ("met3", EXIT_X, UP_TRACK)
    x, y = amp_dn["buf_b"][1:]
    rise_x = tabs[1] + 1.5
    d.path("met2", [(x, y), (rise_x, y), (rise_x, DN_TRACK)])
    d.via(rise_x, DN_TRACK, "met2", "met3")
    d.wire("met3", rise_x, DN_TRACK, EXIT_X, DN_TRACK)
    labels["dn_b"] = ("met3", EXIT_X, DN_TRACK)

    # latch outputs and preset up to met3, where the slice takes them to its edges
    for name, spot in (("hit_up", latch_up["q"]), ("hit_dn", latch_dn["q"])):
        labels[name] = ("met3",) + up(d, spot, "met3")
    _, x, y = control["preset"]
    d.wire("met2", x, y, x, PRESET_TRACK)
    d.via(x, PRESET_TRACK, "met2", "met3")
    labels["preset"] = ("met3", x, PRESET_TRACK)
    labels["pd"] = control["pd"]

    # ladder taps labelled where they are
    for name in ("vhi", "vmid", "vlo"):
        layer, x, y = labels[name] = gates[name]
        d.port(layer, name, x, y)
    return labels


def main():
    command_line(__doc__, lambda layout: draw(Drawing("slice_core", layout)), (800, 1100))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Draws the ladder: writes its GDS and, with --png, a picture of it."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.devices import Drawing, Row, bar, command_line, mim  # noqa: E402

# The bar row from left to right: d dummy, p and n the fast path's upper and lower bars, u and l
# the string's upper and lower bars, h and m the tap bars (vhi to vmid, vmid to vlo). Upper and
# lower bars alternate about the tap pair so that both halves have the same first moment about
# the row's centre, and a linear gradient along the row leaves vmid where it is.
ROW = "dpn" + "lululululuulululu" + "hm" + "lululul" + "lulululu" + "lu" + "npd"
PITCH = 2.5
FIRST = 3.0
BAR_LENGTH = 12.15
TAP_BAR_LENGTH = 12.15
CENTRE = FIRST + 20.5 * PITCH
assert len(ROW) == 42 and ROW.count("u") == ROW.count("l") == 17
assert sum(k - 20.5 for k, letter in enumerate(ROW) if letter in "uh") == 0
HALF = BAR_LENGTH / 2

# met2 tracks in the channels above and below the row, met1 drops from the heads
TRACK_PITCH = 0.7
TRACK = 0.3
DROP = 0.3
HEAD_END = HALF + 2.05
CHANNEL_GAP = 0.6

# ports on the top edge
TAP_X = {"vhi": CENTRE - 4.83, "vmid": CENTRE, "vlo": CENTRE + 3.57}
VSSA_X, VDDA_X, FAST_X, PD_X = 1.5, 7.2, 12.9, 18.6
STUB = 0.6
CLEAR_TOP = 1.5

# switch rows under the string: nMOS tops and pMOS bottoms face the two gate lanes
RAIL_Y = 0.5
N_TOP = 5.3
N_LANE = 5.9
P_LANE = 6.9
P_BOTTOM = 7.5
WELL_BOTTOM = 6.4
WELL_TAP_Y = 16.1
LOWEST_TRACK = 17.4
INVERTER_X = 15.0
BUFFER_X = 17.5
FAST_P_X = 19.5
FAST_N_X = 41.0
FOOT_RISER_X = CENTRE - 2.5

# finger widths and lengths: power-down switch, foot, fast switches and their drivers
SWITCH_W, SWITCH_L = 4.0, 0.25
FOOT_W, FOOT_L = 1.1, 0.15
FAST_P_W, FAST_P_L, FAST_P_FINGERS = 8.0, 0.25, 36
FAST_N_W, FAST_N_L, FAST_N_FINGERS = 3.3, 0.15, 12
INVERTER_N_W, INVERTER_P_W = 4.0, 8.0
BUFFER_W = 2.0
N_L, P_L = 0.15, 0.25

# MIMs: 24 um squares with the vmid one on the row's centre
MIM = 24.0
MIM_GAP = 2.0
MIM_CLEAR = 2.0


def bars_of(kind):
    return [k for k, letter in enumerate(ROW) if letter == kind]


def bar_x(k):
    return FIRST + k * PITCH


def bar_length(k):
    return TAP_BAR_LENGTH if ROW[k] in "hm" else BAR_LENGTH


def string_nets():
    """Nets at the bottom and top head of every bar, keyed by its place in the row."""
    upper = bars_of("u")
    lower = sorted(bars_of("l"), reverse=True)
    order = upper[:] + bars_of("h") + bars_of("m") + lower
    nodes = ["top"] + [f"upper{k}" for k in range(1, 17)] + ["vhi", "vmid", "vlo"]
    nodes += [f"lower{k}" for k in range(16, 0, -1)] + ["foot"]
    heads = {}
    for index, place in enumerate(order):
        first, second = nodes[index], nodes[index + 1]
        # even nodes sit on the top heads, odd ones on the bottom heads
        heads[place] = (second, first) if index % 2 == 0 else (first, second)
    for place in bars_of("d"):
        heads[place] = ("vssa", "vssa")
    fast = bars_of("p") + bars_of("n")
    for place in fast:
        heads[place] = ("fasttop" if ROW[place] == "p" else "fastfoot", "vmid")
    return heads


def assign_tracks(spans, first=()):
    """Left-edge track assignment; spans maps a net to its x range, first lists nets given tracks of their own."""
    tracks = {}
    ends = []
    for net in first:
        tracks[net] = len(ends)
        ends.append(float("inf"))
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1][0]):
        if net in tracks:
            continue
        for k, end in enumerate(ends):
            if end + 0.6 < left:
                tracks[net] = k
                ends[k] = right
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks, len(ends)


def channel_plan(heads, side, extra, first=()):
    """The nets of one side with their x spots, and their tracks counted from the farthest."""
    points = {}
    for place, nets in heads.items():
        net = nets[1] if side > 0 else nets[0]
        if net != "vssa":
            points.setdefault(net, []).append(bar_x(place))
    for net, xs in extra.items():
        points.setdefault(net, []).extend(xs)
    spans = {net: (min(xs) - 0.3, max(xs) + 0.3) for net, xs in points.items() if len(xs) > 1}
    tracks, count = assign_tracks(spans, first)
    return spans, tracks, count


def channel(drawing, heads, side, row_y, extra, first=()):
    """Joins the heads of one side on met2 tracks; returns each net's track y and the last track's y."""
    spans, tracks, count = channel_plan(heads, side, extra, first)
    near = row_y + side * (HEAD_END + CHANNEL_GAP)
    if side < 0:
        # the tracks given first are the farthest from the row
        level = {net: near - (count - 1 - k) * TRACK_PITCH for net, k in tracks.items()}
    else:
        level = {net: near + k * TRACK_PITCH for net, k in tracks.items()}
    for net, y in level.items():
        left, right = spans[net]
        drawing.box("met2", left, y - TRACK / 2, right, y + TRACK / 2)
    for place, nets in heads.items():
        net = nets[1] if side > 0 else nets[0]
        if net not in level:
            continue
        x = bar_x(place)
        head = row_y + side * (bar_length(place) / 2 + 2.05)
        drawing.wire("met1", x, head, x, level[net], DROP)
        drawing.via(x, level[net], "met1", "met2", horizontal=False)
    return level, near + side * (count - 1) * TRACK_PITCH


def pair_gate(drawing, n_row, p_row, x):
    """Joins an nMOS gate contact to the pMOS one above it on li."""
    n_contact, p_contact = n_row.gate_contact["top"], p_row.gate_contact["bottom"]
    assert abs(n_contact[0] - x) < 1e-6 and abs(p_contact[0] - x) < 1e-6
    drawing.wire("li", x, n_contact[1], x, p_contact[1], 0.17)


def centred(x, fingers, length):
    """Left edge of a row whose middle strip or finger centre is at x."""
    return x - 0.145 - fingers * (length + 0.28) / 2


def drain_column(drawing, n_row, p_row, x):
    """Joins the middle strips of an nMOS and a pMOS on met2."""
    bottom, top = n_row.y1 - 0.3, p_row.y0 + 0.3
    drawing.via(x, bottom, "met1", "met2", horizontal=False)
    drawing.via(x, top, "met1", "met2", horizontal=False)
    drawing.wire("met2", x, bottom, x, top, 0.26)


def to_rail(drawing, row, strips, y):
    for k in strips:
        x = row.strip_x[k]
        drawing.wire("met1", x, (row.y0 + row.y1) / 2, x, y, 0.23)


def bus(drawing, row, strips, y, reach=None):
    """A met2 bus across a row with a via on each listed strip."""
    xs = [row.strip_x[k] for k in strips]
    for x in xs:
        drawing.via(x, y, "met1", "met2", horizontal=False)
    right = max(xs + ([reach] if reach is not None else []))
    drawing.wire("met2", min(xs), y, right, y, 0.3)


def fingers(kind_first, count):
    """Strip nets alternating source and drain, sources outermost."""
    return [kind_first[k % 2] for k in range(count + 1)]


def draw_switches(drawing):
    """The fast switches and their drivers under the string; returns the drains' riser spots."""
    d = drawing

    # nMOS tier on the substrate rail
    inv_n = Row(d, "n", centred(INVERTER_X, 2, N_L), N_TOP - INVERTER_N_W, INVERTER_N_W, N_L,
                ["vssa", "fastb", "vssa"], ["fast"] * 2)
    buf_n = Row(d, "n", centred(BUFFER_X, 2, N_L), N_TOP - BUFFER_W, BUFFER_W, N_L,
                ["vssa", "fastn", "vssa"], ["fastb"] * 2)
    fast_n = Row(d, "n", FAST_N_X, N_TOP - FAST_N_W, FAST_N_W, FAST_N_L,
                 fingers(("vssa", "fastfoot"), FAST_N_FINGERS), ["fastn"] * FAST_N_FINGERS)
    left, right = 1.0, bar_x(len(ROW) - 1) + 1.5
    d.tap("p", left, RAIL_Y - 0.205, right, RAIL_Y + 0.205)
    for row in (inv_n, buf_n, fast_n):
        to_rail(d, row, [k for k, net in enumerate(row.strips) if net == "vssa"], RAIL_Y)

    # pMOS tier in one well with its tap along the top
    inv_p = Row(d, "p", centred(INVERTER_X, 2, P_L), P_BOTTOM, INVERTER_P_W, P_L,
                ["vdda", "fastb", "vdda"], ["fast"] * 2, sides=["bottom"] * 2)
    buf_p = Row(d, "p", centred(BUFFER_X, 2, P_L), P_BOTTOM, BUFFER_W, P_L,
                ["vdda", "fastn", "vdda"], ["fastb"] * 2, sides=["bottom"] * 2)
    fast_p = Row(d, "p", FAST_P_X, P_BOTTOM, FAST_P_W, FAST_P_L, fingers(("vdda", "fasttop"), FAST_P_FINGERS),
                 ["fastb"] * FAST_P_FINGERS, sides=["bottom"] * FAST_P_FINGERS)
    well_left, well_right = VDDA_X - 0.8, fast_p.x1 + 0.4
    d.box("nwell", well_left, WELL_BOTTOM, well_right, WELL_TAP_Y + 0.5)
    d.tap("n", well_left + 0.4, WELL_TAP_Y - 0.205, well_right - 0.4, WELL_TAP_Y + 0.205)
    for row in (inv_p, buf_p, fast_p):
        to_rail(d, row, [k for k, net in enumerate(row.strips) if net == "vdda"], WELL_TAP_Y)

    # inverter and buffer: gates paired on li, drains joined on met2
    pair_gate(d, inv_n, inv_p, INVERTER_X)
    pair_gate(d, buf_n, buf_p, BUFFER_X)
    drain_column(d, inv_n, inv_p, INVERTER_X)
    drain_column(d, buf_n, buf_p, BUFFER_X)
    d.via(INVERTER_X, N_LANE, "li", "met1")
    d.via(BUFFER_X, P_LANE, "li", "met1")

    # gate lanes: fast into the inverter, fastb to the buffer and the pMOS switch, fastn to the nMOS switch
    d.via(FAST_X, N_LANE, "met1", "met4")
    d.wire("met1", FAST_X, N_LANE, INVERTER_X, N_LANE, 0.23)
    gate_p, gate_n = fast_p.gate_contact["bottom"], fast_n.gate_contact["top"]
    d.via(INVERTER_X, P_LANE, "met1", "met2", horizontal=True)
    d.wire("met1", INVERTER_X, P_LANE, gate_p[0], P_LANE, 0.23)
    d.via(gate_p[0], P_LANE, "li", "met1")
    d.via(BUFFER_X, N_LANE, "met1", "met2", horizontal=True)
    d.wire("met1", BUFFER_X, N_LANE, gate_n[0], N_LANE, 0.23)
    d.via(gate_n[0], N_LANE, "li", "met1")

    # switch drains on met2 buses
    top_strips = [k for k, net in enumerate(fast_p.strips) if net == "fasttop"]
    bus(d, fast_p, top_strips, fast_p.y1 - 0.4)
    foot_strips = [k for k, net in enumerate(fast_n.strips) if net == "fastfoot"]
    bus(d, fast_n, foot_strips, fast_n.y1 - 0.4, reach=FOOT_RISER_X)
    d.via(FOOT_RISER_X, fast_n.y1 - 0.4, "met1", "met2", horizontal=False)
    riser = fast_p.strip_x[top_strips[len(top_strips) // 2]]
    return {"fasttop": (riser, fast_p.y1 - 0.4), "fastfoot": (FOOT_RISER_X, fast_n.y1 - 0.4)}


def draw(drawing):
    d = drawing
    heads = string_nets()
    risers = draw_switches(d)

    # channel below the row: fasttop farthest from it, so its met2 riser crosses no other track
    extra_bottom = {"fasttop": [risers["fasttop"][0]], "fastfoot": [FOOT_RISER_X],
                    "vhi": [CENTRE - 5.0], "vlo": [CENTRE + 5.0]}
    below = channel_plan(heads, -1, extra_bottom, ("fasttop",))[2]
    row_y = LOWEST_TRACK + (below - 1) * TRACK_PITCH + HEAD_END + CHANNEL_GAP
    bottom_level, _ = channel(d, heads, -1, row_y, extra_bottom, first=("fasttop",))
    top_level, top_track = channel(d, heads, 1, row_y, {"vmid": [CENTRE]})
    for net in ("fasttop", "fastfoot"):
        x, y = risers[net]
        layer = "met2" if net == "fasttop" else "met1"
        d.wire(layer, x, y, x, bottom_level[net], 0.3)
    d.via(FOOT_RISER_X, bottom_level["fastfoot"], "met1", "met2", horizontal=False)

    # bars
    for place in range(len(ROW)):
        bar(d, bar_x(place), row_y, length=bar_length(place))

    # MIMs over the row, bottom plates in one met3 sheet on vssa
    mim_bottom = max(row_y - MIM / 2, WELL_TAP_Y + 2.0)
    mim_top = mim_bottom + MIM
    plates = {}
    for k, net in enumerate(("vhi", "vmid", "vlo")):
        left = CENTRE - MIM / 2 + (k - 1) * (MIM + MIM_GAP)
        mim(d, left, mim_bottom, left + MIM, mim_top)
        plates[net] = (left, left + MIM)
    # the sheet runs the row's whole length, so it also shields the end bars from wiring above
    right_x = bar_x(len(ROW) - 1) + 1.5
    d.box("met3", VSSA_X - 0.5, mim_bottom - 0.2, right_x + 0.3, mim_top + 0.2)
    d.via(VSSA_X, row_y, "met3", "met4")

    # band above the top channel: power-down switch and foot, tap routes, port stubs
    band = top_track + 0.6
    tap_y = max(mim_top + MIM_CLEAR, band + 1.0)
    edge = max(band + 7.6, tap_y + 0.3 + CLEAR_TOP + 0.2)
    ports = draw_band(d, heads, row_y, band, edge)

    # taps: risers from the string to met4, the plates' top connections and the stubs
    for net, x in (("vhi", CENTRE - 5.0), ("vmid", CENTRE), ("vlo", CENTRE + 5.0)):
        level = top_level[net] if net == "vmid" else bottom_level[net]
        d.wire("met1", x, level, x, tap_y, DROP)
        d.via(x, level, "met1", "met2", horizontal=False)
        d.via(x, tap_y, "met1", "met4", horizontal=False)
    d.wire("met4", plates["vhi"][1] - 1.0, mim_top - 0.5, plates["vhi"][1] - 1.0, tap_y, 1.0)
    d.wire("met4", plates["vhi"][1] - 1.0, tap_y, TAP_X["vhi"], tap_y, STUB)
    d.wire("met4", plates["vlo"][0] + 1.0, mim_top - 0.5, plates["vlo"][0] + 1.0, tap_y, 1.0)
    d.wire("met4", TAP_X["vlo"], tap_y, plates["vlo"][0] + 1.0, tap_y, STUB)
    d.wire("met4", CENTRE, mim_top - 0.5, CENTRE, tap_y, STUB)
    for net, x in TAP_X.items():
        d.wire("met4", x, tap_y, x, edge - STUB / 2, STUB)
        ports[net] = ("met4", x, edge - STUB / 2)

    # vssa: row taps at both ends, dummies, the rail and the trunk up the left edge
    column_top = band + 2.0
    d.tap("p", VSSA_X - 0.205, row_y - HALF - 2.2, VSSA_X + 0.205, column_top)
    d.tap("p", right_x - 0.205, row_y - HALF - 2.2, right_x + 0.205, row_y + HALF + 2.2)
    d.wire("met1", right_x, RAIL_Y, right_x, row_y, 0.3)
    for place, x_tap in ((0, VSSA_X), (len(ROW) - 1, right_x)):
        for side in (-1, 1):
            y = row_y + side * (HALF + 1.0)
            d.wire("met1", x_tap, y, bar_x(place), y, 0.59)
    d.via(VSSA_X, RAIL_Y, "met1", "met4")
    d.via(VSSA_X, row_y - HALF, "met1", "met4")
    d.wire("met4", VSSA_X, RAIL_Y, VSSA_X, edge - STUB / 2, STUB)
    ports["vssa"] = ("met4", VSSA_X, edge - STUB / 2)

    # vdda and fast down to the switch rows
    d.via(VDDA_X, WELL_TAP_Y, "met1", "met4")
    d.wire("met4", VDDA_X, WELL_TAP_Y, VDDA_X, edge - STUB / 2, STUB)
    d.wire("met4", FAST_X, N_LANE, FAST_X, edge - STUB / 2, STUB)
    ports["vdda"] = ("met4", VDDA_X, edge - STUB / 2)
    ports["fast"] = ("met4", FAST_X, edge - STUB / 2)

    for name, (layer, x, y) in ports.items():
        d.port(layer, name, x, y, STUB)
    return {name: (layer, round(x, 3), round(y, 3)) for name, (layer, x, y) in ports.items()}


def draw_band(drawing, heads, row_y, band, edge):
    """Power-down switch and foot above the row's left end; returns the pd port."""
    d = drawing
    foot_x = bar_x(ROW.index("l"))
    top_x = bar_x(ROW.index("u"))
    assert heads[ROW.index("l")][1] == "foot" and heads[ROW.index("u")][1] == "top"
    device_y = band + 1.2

    # foot: one finger, drain over its bar's head, source out to the vssa column
    foot = Row(d, "n", foot_x - 0.145 - (FOOT_L + 0.28), device_y, FOOT_W, FOOT_L, ["vssa", "foot"], ["vdda"])
    d.wire("met1", foot_x, row_y + HEAD_END, foot_x, device_y + 0.3, DROP)
    source_y = device_y + FOOT_W / 2
    d.wire("met1", VSSA_X, source_y, foot.strip_x[0], source_y, 0.23)

    # power-down switch: two fingers, drain fed on met2 past the gate contact below it
    switch = Row(d, "p", centred(top_x, 2, SWITCH_L), device_y, SWITCH_W, SWITCH_L, ["vdda", "top", "vdda"],
                 ["pd"] * 2, sides=["bottom"] * 2)
    d.wire("met1", top_x, row_y + HEAD_END, top_x, band, DROP)
    d.via(top_x, band, "met1", "met2", horizontal=False)
    d.via(top_x, device_y + 0.3, "met1", "met2", horizontal=False)
    d.wire("met2", top_x, band, top_x, device_y + 0.3, 0.26)
    well_tap = switch.y1 + 0.6
    d.box("nwell", VDDA_X - 0.8, well_tap - 0.45, switch.x1 + 0.4, well_tap + 0.45)
    d.box("nwell", switch.x0 - 0.2, switch.y0 - 0.2, switch.x1 + 0.4, well_tap)
    d.tap("n", VDDA_X - 0.4, well_tap - 0.205, switch.x1 + 0.025, well_tap + 0.205)
    to_rail(d, switch, [0, 2], well_tap)
    d.via(VDDA_X, well_tap, "met1", "met4")

    # foot gate up to the well tap, pd gate out to its stub
    gx, gy = foot.gate_contact["top"]
    d.via(gx, gy, "li", "met1")
    d.wire("met1", gx, gy, gx, well_tap, 0.23)
    px, py = switch.gate_contact["bottom"]
    d.via(px, py, "li", "met1")
    d.wire("met1", px, py, PD_X, py, 0.23)
    stack_y = edge - STUB / 2 - CLEAR_TOP - 1.0
    d.wire("met1", PD_X, py, PD_X, stack_y, 0.23)
    d.via(PD_X, stack_y, "met1", "met4", horizontal=False)
    d.wire("met4", PD_X, stack_y, PD_X, edge - STUB / 2, STUB)
    return {"pd": ("met4", PD_X, edge - STUB / 2)}


def main():
    command_line(__doc__, lambda layout: draw(Drawing("ladder", layout)), (1100, 600))


if __name__ == "__main__":
    main()

"""The slice core's StrongARM amplifier with its two buffer chains, and the SR latch that holds a decision."""
import klayout.db as db

from layout.devices import Drawing, Row, close_implants, grid

# Every column of this file is an nMOS finger under a pMOS finger on one poly line. The two
# gate bars meet halfway across the gap, where the gate contact sits, and li tracks above and
# below the contacts carry the gate nets to the drains that cross the gap on met1.
GAP = 1.2
TRACK = 0.35
STRIP = 0.23
PAD = 0.4


def _column(drawing, x, n_top, n_width, p_width, length, n_strips, p_strips, gate):
    n = Row(drawing, "n", x, n_top - n_width, n_width, length, n_strips, [gate], sides=["top"])
    p = Row(drawing, "p", x, n_top + GAP, p_width, length, p_strips, [gate], sides=["bottom"])
    return n, p


def _path(drawing, layer, points, width=None):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        drawing.wire(layer, x1, y1, x2, y2, width)


def _drop(drawing, x, y_from, y_track):
    """A met1 strip from y_from to an mcon on the li track at y_track."""
    beyond = 0.03 if y_track > y_from else -0.03
    drawing.wire("met1", x, y_from, x, y_track + beyond, STRIP)
    drawing.square("mcon", x, y_track, 0.17)


def _pad(drawing, x, y, lower="met1", horizontal=False):
    if lower != "met2":
        drawing.via(x, y, lower, "met2", horizontal)
    drawing.square("met2", x, y, PAD)
    return (x, y)


def _hop(drawing, x, y):
    """A via3 with its pads only, for a hop whose met3 and met4 wires give the area."""
    drawing.square("via3", x, y, 0.2)
    drawing.box("met3", x - 0.16, y - 0.19, x + 0.16, y + 0.19)
    drawing.box("met4", x - 0.165, y - 0.19, x + 0.165, y + 0.19)


def _place(drawing, local, x, y, left, mirror):
    """Copies a drawing made about its own axis into the parent, lower left corner at (x, y)."""
    close_implants(local)
    shift = db.Trans(grid(x - left), grid(y))
    trans = shift * db.Trans.M90 if mirror else shift
    local.cell.transform(trans)
    drawing.cell.copy_shapes(local.cell)
    drawing.layout.delete_cell(local.cell.cell_index())
    return trans


def _ports(trans, spots):
    ports = {}
    for name, (px, py) in spots.items():
        point = trans * db.Point(grid(px), grid(py))
        ports[name] = ("met2", point.x / 1000.0, point.y / 1000.0)
    return ports


# amplifier: rails, rows and tracks from the bottom up
AMP_HALF_WIDTH = 6.5
AMP_HEIGHT = 18.0
LOW_RAIL = 0.4
TAIL_Y = 1.6
INPUT_Y = 3.9
INPUT_W, INPUT_L = 4.0, 0.5
TAIL_RISE_Y = 2.2
CROSS_Y = INPUT_Y + INPUT_W / 2
HOP = 1.0
PAIR_VIA_Y = 7.6
DN_JOG_Y = 9.5
SOURCE_VIA_Y = 9.9
RISER_VIA_Y = 10.8
CROSS_N_TOP = 11.3
CROSS_W, CROSS_L = 2.0, 0.25
MIDDLE = CROSS_N_TOP + GAP / 2
CROSS_P_TOP = CROSS_N_TOP + GAP + CROSS_W
JOG_SOURCE = 14.45
JOG_LOW, JOG_HIGH = 14.8, 15.05
RESET_Y = 15.3
RESET_L = 0.15
RESET_VIA_Y = 15.6
TAIL_VIA_Y = 16.05
HIGH_RAIL = 17.505

# amplifier: columns
PAIR_INNER = 1.0
PAIR_HALF = 0.29 + 2 * (INPUT_L + 0.28)
LEG_X = 0.35
OUTER_VSW_X = 2.3
TAIL_OUT_X = 3.6
TAIL_IN_X = 3.25
TAIL_IN_Y = 12.8
DP_RISE_X = 2.1
DP_JOG_Y = 9.0
DN_TRIM_X = 2.905
DN_TRIM_TOP = 11.2
PLATE_Y = 8.85
PLATE_TOP = 9.29
PLATE_X = 0.395
PLATE_WIDE = 1.6
PORT_X = 5.6
CLOCK_X = 6.2
CLOCK_STUB_Y = 5.7
# neutraliser: dn on met2 between pad plates on met1 and met3, beside in_a's bottom bar
NEUTRAL_VIA_Y = 4.2
NEUTRAL_DN = ((0.63, 2.57, 1.3, 3.63), (0.2, 3.63, 1.3, 5.5))
NEUTRAL_PAD_LOW = ((0.3, 2.57, 1.3, 3.8), (0.3, 3.8, 0.875, 5.5))
NEUTRAL_PAD = ((0.2, 2.4, 1.45, 5.7),)

# cross-coupled pairs, B A A B: (left edge, nMOS strips, pMOS strips, gate). The b devices sit
# outside here and the a devices outside in the input pair, so dp and dn each have one pair of
# exposed outer strips. The outer columns stand well off the inner ones to keep the facing ln
# and lp strips apart.
CROSS = [
    (-2.5, ["dn", "ln"], ["vsw", "ln"], "lp"),
    (-0.955, ["lp", "dp"], ["lp", "vsw"], "ln"),
    (0.135, ["dp", "lp"], ["vsw", "lp"], "ln"),
    (1.68, ["ln", "dn"], ["ln", "vsw"], "lp"),
]

# buffer chain of the a side: (left edge, nMOS width, pMOS width, gate, drain, source outside)
# The last stage keeps its supply strips outside, between buf_a and the clock line.
CHAIN = [
    (3.1, 1.0, 2.0, "lp", "out_a", False),
    (4.09, 0.42, 0.84, "out_a", "mid_a", False),
    (5.08, 1.0, 2.0, "mid_a", "buf_a", True),
]


def _chain(drawing, side):
    """One buffer chain, side +1 for a (right) and -1 for b (left), mirrored about the axis."""
    gate_track = {1: MIDDLE - TRACK, -1: MIDDLE + TRACK}[side]
    other_track = {1: MIDDLE + TRACK, -1: MIDDLE - TRACK}[side]
    drains = []
    for k, (left, n_width, p_width, gate, drain, outside) in enumerate(CHAIN):
        x0 = left if side > 0 else -left - (0.29 + 0.43)
        n_strips, p_strips = ["vssa", drain], ["vsw", drain]
        if outside == (side > 0):
            n_strips.reverse()
            p_strips.reverse()
        n, p = _column(drawing, x0, CROSS_N_TOP, n_width, p_width, RESET_L, n_strips, p_strips, gate)
        source = n.strip_x[n_strips.index("vssa")]
        drain_x = n.strip_x[n_strips.index(drain)]
        finger = n.finger_x[0]
        drawing.wire("met1", source, CROSS_N_TOP - n_width / 2, source, LOW_RAIL, STRIP)
        drawing.wire("met1", source, p.y0 + p_width / 2, source, HIGH_RAIL, STRIP)
        drawing.wire("met1", drain_x, CROSS_N_TOP - 0.3, drain_x, p.y0 + 0.3, STRIP)
        if k > 0:
            # the previous drain reaches this gate on alternate tracks
            track = other_track if k % 2 else gate_track
            drawing.square("mcon", drains[-1], track, 0.17)
            drawing.wire("li", drains[-1], track, finger, track)
            drawing.wire("li", finger, MIDDLE, finger, track)
        else:
            drawing.wire("li", finger, MIDDLE, finger, gate_track)
        drains.append(drain_x)
    return drains


def draw_amplifier(drawing, x, y, mirror=False):
    """Draws the amplifier with its lower left corner at (x, y); returns its ports' met2 spots.

    mirror=True draws the image about the cell's vertical centre line, which puts in_a on the left.
    """
    d = Drawing("amplifier_local", drawing.layout)
    spots = {}
    right = AMP_HALF_WIDTH

    # rails, taps and well
    d.tap("p", -right + 0.2, LOW_RAIL - 0.205, right - 0.2, LOW_RAIL + 0.205)
    d.box("met1", -right, LOW_RAIL - 0.24, right, LOW_RAIL + 0.24)
    d.tap("n", -right + 0.2, HIGH_RAIL - 0.205, right - 0.2, HIGH_RAIL + 0.205)
    d.box("met1", -right, HIGH_RAIL - 0.24, right, HIGH_RAIL + 0.24)
    d.box("nwell", -right, MIDDLE, right, AMP_HEIGHT)
    spots["vssa"] = _pad(d, 0, LOW_RAIL, horizontal=True)
    spots["vsw"] = _pad(d, 0, HIGH_RAIL, horizontal=True)

    # input pair, common centroid: A B | B A as two mirrored islands in one row, so dp and dn
    # each drain two outer strips of the same shape; dummy poly at both ends and in the middle.
    # The left finger of each island leaves at the top, so each input has one gate bar at the
    # top, beside the drains, and one at the bottom, beside the tail.
    half = [Row(d, "n", -PAIR_INNER - PAIR_HALF, INPUT_Y, INPUT_W, INPUT_L, ["dp", "tail", "dn"],
                ["in_a", "in_b"], sides=["top", "bottom"]),
            Row(d, "n", PAIR_INNER, INPUT_Y, INPUT_W, INPUT_L, ["dn", "tail", "dp"],
                ["in_b", "in_a"], sides=["top", "bottom"])]
    pair_top = INPUT_Y + INPUT_W
    dp_x, tail_x, dn_x = half[1].strip_x[2], half[1].strip_x[1], half[1].strip_x[0]
    outer = PAIR_INNER + PAIR_HALF + 0.075 + INPUT_L / 2
    for dummy in (-outer, 0.0, outer):
        d.box("poly", dummy - INPUT_L / 2, INPUT_Y - 0.13, dummy + INPUT_L / 2, pair_top + 0.13)

    # gate bars: all four the same shape, with contacts over both fingers and li out to a stack
    # to met3 at the gap between the islands, so each bar has a mirror twin on the other input
    fingers = half[1].finger_x
    for row, sign in ((half[0], -1), (half[1], 1)):
        for side in ("top", "bottom"):
            bar = row.bar_y[side]
            inner, outer_end = sign * (fingers[0] - INPUT_L / 2), sign * (fingers[1] + INPUT_L / 2)
            d.box("poly", inner, bar - 0.25, outer_end, bar + 0.25)
            for finger in fingers:
                if abs(sign * finger - row.gate_contact[side][0]) > 1e-6:
                    d.poly_contact(sign * finger, bar)
            d.wire("li", sign * LEG_X, bar, sign * fingers[1], bar)
            d.via(sign * LEG_X, bar, "li", "met3", horizontal=False)
    top, bottom = half[1].bar_y["top"], half[1].bar_y["bottom"]

    # inputs: each joins its top bar on one island to its bottom bar on the other over the gap
    # between the islands, in_a on met3 throughout and in_b hopping over it on met4
    _path(d, "met3", [(-LEG_X, top), (-LEG_X, CROSS_Y), (LEG_X, CROSS_Y), (LEG_X, bottom)])
    d.wire("met3", LEG_X, top, LEG_X, CROSS_Y + HOP)
    d.wire("met3", -LEG_X, CROSS_Y - HOP, -LEG_X, bottom)
    for sign in (-1, 1):
        _hop(d, sign * LEG_X, CROSS_Y + sign * HOP)
    _path(d, "met4", [(LEG_X, CROSS_Y + HOP), (LEG_X, CROSS_Y), (-LEG_X, CROSS_Y), (-LEG_X, CROSS_Y - HOP)])

    # ports: both leave the bottom bars on met3, well above the tail wiring
    for sign, name in ((-1, "in_b"), (1, "in_a")):
        d.wire("met3", sign * LEG_X, bottom, sign * PORT_X, bottom)
        d.via(sign * PORT_X, bottom, "met2", "met3", horizontal=False)
        spots[name] = _pad(d, sign * PORT_X, bottom, "met2")

    # tail device in two halves, each under its island's tail strip, so no tail wire runs
    # along the bottom bars. The halves meet only at the reset, up both edges of the core and
    # out past the dp strips.
    for sign in (-1, 1):
        tail = Row(d, "n", sign * tail_x - 0.575, TAIL_Y, 1.0, 0.15, ["vssa", "tail", "vssa"], ["clk"] * 2,
                   sides=["bottom"] * 2)
        for k in (0, 2):
            d.wire("met1", tail.strip_x[k], TAIL_Y + 0.5, tail.strip_x[k], LOW_RAIL, STRIP)
        d.wire("met1", sign * tail_x, TAIL_Y + 0.5, sign * tail_x, INPUT_Y + 0.2, STRIP)
        d.via(sign * tail_x, TAIL_RISE_Y, "met1", "met2", horizontal=False)
        _path(d, "met2", [(sign * tail_x, TAIL_RISE_Y), (sign * TAIL_OUT_X, TAIL_RISE_Y),
                          (sign * TAIL_OUT_X, TAIL_IN_Y), (sign * TAIL_IN_X, TAIL_IN_Y),
                          (sign * TAIL_IN_X, TAIL_VIA_Y), (0, TAIL_VIA_Y)])
    clock_low = tail.gate_contact["bottom"][1]

    # clock: tail gate, reset gates and the met2 line between them. A stub mirrors the line's
    # lower end on the left, so in_b's port sees the clock as in_a's does.
    d.wire("li", -CLOCK_X, clock_low, CLOCK_X, clock_low)
    for sign in (-1, 1):
        d.via(sign * CLOCK_X, clock_low, "li", "met2")
    d.wire("met2", -CLOCK_X, clock_low, -CLOCK_X, CLOCK_STUB_Y)
    spots["clk_stub"] = (-CLOCK_X, clock_low)

    # cross-coupled pairs
    nmos = []
    for left, n_strips, p_strips, gate in CROSS:
        nmos.append(_column(d, left, CROSS_N_TOP, CROSS_W, CROSS_W, CROSS_L, n_strips, p_strips, gate)[0])
    strip = {(k, net): n.strip_x[i] for k, n in enumerate(nmos) for i, net in enumerate(n.strips)}
    finger = [n.finger_x[0] for n in nmos]

    # lp on the low track, ln on the high track, both spanning the same length
    low, high = MIDDLE - TRACK, MIDDLE + TRACK
    chain_a_gate = CHAIN[0][0] + 0.145 + 0.215
    d.wire("li", finger[0], low, chain_a_gate, low)
    d.wire("li", -chain_a_gate, high, finger[3], high)
    for k in (1, 2):
        x_lp = strip[(k, "lp")]
        d.wire("met1", x_lp, CROSS_N_TOP - 0.3, x_lp, CROSS_N_TOP + GAP + 0.3, STRIP)
        d.square("mcon", x_lp, low, 0.17)
        d.wire("li", finger[k], MIDDLE, finger[k], high)
    for k in (0, 3):
        x_ln = strip[(k, "ln")]
        d.wire("met1", x_ln, CROSS_N_TOP - 0.3, x_ln, CROSS_N_TOP + GAP + 0.3, STRIP)
        d.square("mcon", x_ln, high, 0.17)
        d.wire("li", finger[k], MIDDLE, finger[k], low)

    # dp and dn leave the pair on met2 across the top bars, dp with a jog in over the bars'
    # outer ends
    for sign in (-1, 1):
        for x_strip in (dp_x, dn_x):
            d.via(sign * x_strip, PAIR_VIA_Y, "met1", "met2", horizontal=False)
        d.wire("met2", sign * dp_x, PAIR_VIA_Y, sign * DP_RISE_X, PAIR_VIA_Y, 0.32)

    # dp plate between the top stacks and the dn jog. The dn jog and the inner dn strips lie
    # nearer the input legs than anything of dp does, and the plate makes up the difference, so
    # each input couples alike to its own drain (dp for a, dn for b) and to the other.
    d.box("met1", -PLATE_X, PLATE_Y, PLATE_X, SOURCE_VIA_Y)
    d.box("met1", -PLATE_WIDE, PLATE_Y, PLATE_WIDE, PLATE_TOP)

    # dp: over to the inner nMOS, which a met1 bridge joins
    for sign in (-1, 1):
        _path(d, "met2", [(sign * DP_RISE_X, PAIR_VIA_Y), (sign * DP_RISE_X, DP_JOG_Y), (sign * dp_x, DP_JOG_Y),
                        (sign * dp_x, SOURCE_VIA_Y), (sign * strip[(2, "dp")], SOURCE_VIA_Y)])
        d.via(sign * strip[(2, "dp")], SOURCE_VIA_Y, "met1", "met2", horizontal=False)
    d.wire("met1", -strip[(2, "dp")], SOURCE_VIA_Y, strip[(2, "dp")], SOURCE_VIA_Y, 0.32)

    # dn: joined below the cross-coupled pairs and down onto the outer nMOS
    d.wire("met2", -strip[(3, "dn")], DN_JOG_Y, strip[(3, "dn")], DN_JOG_Y)
    for sign in (-1, 1):
        d.wire("met2", sign * dn_x, PAIR_VIA_Y, sign * dn_x, DN_JOG_Y)
        d.via(sign * strip[(3, "dn")], DN_JOG_Y, "met1", "met2", horizontal=False)

    # dn trim: a met1 line beside each first buffer stage's source line. It sets the pad side's
    # drain about 0.9 fF above the reference side's, which puts the trip points at the
    # schematic's.
    for k, sign in ((0, -1), (3, 1)):
        _path(d, "met1", [(strip[(k, "dn")], DN_JOG_Y), (sign * DN_TRIM_X, DN_JOG_Y), (sign * DN_TRIM_X, DN_TRIM_TOP)], 0.17)

    # neutraliser: about 1 fF from the pad to the reference side's drain, sized by simulation of the
    # extracted slice so that the trip offsets stay flat over the corners. The plates stay clear of
    # the tail riser and the in_b finger.
    d.via(dn_x, NEUTRAL_VIA_Y, "met1", "met2", horizontal=False)
    for layer, boxes in (("met2", NEUTRAL_DN), ("met1", NEUTRAL_PAD_LOW), ("met3", NEUTRAL_PAD)):
        for box in boxes:
            d.box(layer, *box)

    # reset devices
    reset_left = Row(d, "p", -1.995, RESET_Y, 1.0, RESET_L, ["ln", "vsw", "dp"], ["clk", "clk"],
                     sides=["top", "top"])
    reset_tail = Row(d, "p", -0.575, RESET_Y + 0.5, 0.5, RESET_L, ["vsw", "tail", "vsw"], ["clk", "clk"],
                     sides=["top", "top"])
    reset_right = Row(d, "p", 0.845, RESET_Y, 1.0, RESET_L, ["dn", "vsw", "lp"], ["clk", "clk"],
                      sides=["top", "top"])
    clock_high = reset_right.gate_contact["top"][1]
    d.wire("li", reset_left.gate_contact["top"][0], clock_high, CLOCK_X, clock_high)
    d.via(CLOCK_X, clock_high, "li", "met2")
    d.wire("met2", CLOCK_X, clock_low, CLOCK_X, clock_high)
    spots["clk"] = _pad(d, CLOCK_X, 5.5, "met2")

    # pMOS sources to the rail, drains up to the reset row
    p_top = CROSS_P_TOP - 0.2
    for sign in (-1, 1):
        inner_vsw = sign * strip[(2, "dp")]
        outer_vsw = sign * strip[(3, "dn")]
        centre_vsw = sign * reset_tail.strip_x[2]
        _path(d, "met1", [(inner_vsw, p_top), (inner_vsw, JOG_HIGH), (centre_vsw, JOG_HIGH),
                        (centre_vsw, HIGH_RAIL)], 0.17)
        _path(d, "met1", [(outer_vsw, p_top), (outer_vsw, JOG_SOURCE), (sign * OUTER_VSW_X, JOG_SOURCE),
                        (sign * OUTER_VSW_X, HIGH_RAIL)], 0.17)
        d.wire("met1", sign * reset_right.strip_x[1], RESET_VIA_Y, sign * reset_right.strip_x[1], HIGH_RAIL, 0.17)
    _path(d, "met1", [(strip[(2, "lp")], p_top), (strip[(2, "lp")], JOG_LOW), (reset_right.strip_x[2], JOG_LOW),
                    (reset_right.strip_x[2], RESET_VIA_Y)], 0.17)
    _path(d, "met1", [(strip[(0, "ln")], p_top), (strip[(0, "ln")], JOG_LOW), (reset_left.strip_x[0], JOG_LOW),
                    (reset_left.strip_x[0], RESET_VIA_Y)], 0.17)

    # dp and dn up to the reset row on met2
    for k, net, target, start in ((2, "dp", reset_left.strip_x[2], SOURCE_VIA_Y),
                                  (3, "dn", reset_right.strip_x[0], RISER_VIA_Y)):
        d.via(strip[(k, net)], start, "met1", "met2", horizontal=False)
        _path(d, "met2", [(strip[(k, net)], start), (strip[(k, net)], RESET_VIA_Y), (target, RESET_VIA_Y)])
        d.via(target, RESET_VIA_Y, "met1", "met2", horizontal=False)

    # tail reset
    d.via(0, TAIL_VIA_Y, "met1", "met2", horizontal=False)

    # buffer chains
    for side, names in ((1, ("out_a", "buf_a")), (-1, ("out_b", "buf_b"))):
        drains = _chain(d, side)
        spots[names[0]] = _pad(d, drains[0], CROSS_N_TOP + GAP + 1.0)
        spots[names[1]] = _pad(d, drains[2], CROSS_N_TOP + GAP + 1.0)

    trans = _place(drawing, d, x, y, -right, mirror)
    return _ports(trans, spots)


# latch: five columns, NOR on s, NOR on r and the output inverter
LATCH_LEFT = -0.8
LATCH_RIGHT = 5.5
LATCH_HEIGHT = 6.2
LATCH_N_TOP = 2.0
LATCH_MIDDLE = LATCH_N_TOP + GAP / 2
LATCH_HIGH_RAIL = 5.705
LATCH_PITCH = 0.99

# (nMOS width, pMOS width, nMOS strips, pMOS strips, gate)
LATCH = [
    (0.42, 1.0, ["vssa", "qb"], ["vsw", "sm"], "s"),
    (0.42, 1.0, ["qb", "vssa"], ["sm", "qb"], "held"),
    (1.0, 2.0, ["vssa", "q"], ["vsw", "q"], "qb"),
    (0.42, 1.0, ["held", "vssa"], ["held", "rm"], "qb"),
    (0.42, 1.0, ["held", "vssa"], ["rm", "vsw"], "r"),
]


def draw_latch(drawing, x, y):
    """Draws the SR latch with its lower left corner at (x, y); returns its ports' met2 spots."""
    d = Drawing("latch_local", drawing.layout)
    spots = {}
    low, high = LATCH_MIDDLE - TRACK, LATCH_MIDDLE + TRACK

    # rails, taps and well
    d.tap("p", LATCH_LEFT + 0.2, LOW_RAIL - 0.205, LATCH_RIGHT - 0.2, LOW_RAIL + 0.205)
    d.box("met1", LATCH_LEFT, LOW_RAIL - 0.24, LATCH_RIGHT, LOW_RAIL + 0.24)
    d.tap("n", LATCH_LEFT + 0.2, LATCH_HIGH_RAIL - 0.205, LATCH_RIGHT - 0.2, LATCH_HIGH_RAIL + 0.205)
    d.box("met1", LATCH_LEFT, LATCH_HIGH_RAIL - 0.24, LATCH_RIGHT, LATCH_HIGH_RAIL + 0.24)
    d.box("nwell", LATCH_LEFT, LATCH_MIDDLE, LATCH_RIGHT, LATCH_HEIGHT)
    spots["vssa"] = _pad(d, 2.3, LOW_RAIL, horizontal=True)
    spots["vsw"] = _pad(d, 2.3, LATCH_HIGH_RAIL, horizontal=True)

    columns = []
    for k, (n_width, p_width, n_strips, p_strips, gate) in enumerate(LATCH):
        columns.append(_column(d, k * LATCH_PITCH, LATCH_N_TOP, n_width, p_width, 0.15, n_strips, p_strips, gate))

    def at(k, net, kind="n"):
        row = columns[k][0 if kind == "n" else 1]
        return row.strip_x[row.strips.index(net)]

    finger = [n.finger_x[0] for n, _ in columns]
    p_bottom = LATCH_N_TOP + GAP

    # supplies
    for k, (n, p) in enumerate(columns):
        if "vssa" in n.strips:
            d.wire("met1", at(k, "vssa"), LATCH_N_TOP - 0.2, at(k, "vssa"), LOW_RAIL, STRIP)
        if "vsw" in p.strips:
            d.wire("met1", at(k, "vsw", "p"), p_bottom + 0.5, at(k, "vsw", "p"), LATCH_HIGH_RAIL, STRIP)

    # qb on the high track: both nMOS drains, the pMOS drain, and the gates of columns 2 and 3
    _drop(d, at(0, "qb"), LATCH_N_TOP - 0.3, high)
    _drop(d, at(1, "qb"), LATCH_N_TOP - 0.3, high)
    _drop(d, at(1, "qb", "p"), p_bottom + 0.3, high)
    d.wire("li", at(0, "qb"), high, finger[3], high)
    for k in (2, 3):
        d.wire("li", finger[k], LATCH_MIDDLE, finger[k], high)

    # held on the low track: drains of columns 3 and 4, gate of column 1
    d.wire("met1", at(3, "held"), LATCH_N_TOP - 0.3, at(3, "held"), p_bottom + 0.3, STRIP)
    d.square("mcon", at(3, "held"), low, 0.17)
    _drop(d, at(4, "held"), LATCH_N_TOP - 0.3, low)
    d.wire("li", finger[1], low, at(4, "held"), low)
    d.wire("li", finger[1], LATCH_MIDDLE, finger[1], low)

    # series nodes of the pMOS stacks
    d.wire("met1", at(0, "sm", "p"), p_bottom + 0.5, at(1, "sm", "p"), p_bottom + 0.5, STRIP)
    d.wire("met1", at(3, "rm", "p"), p_bottom + 0.5, at(4, "rm", "p"), p_bottom + 0.5, STRIP)

    # output
    d.wire("met1", at(2, "q"), LATCH_N_TOP - 0.3, at(2, "q"), p_bottom + 0.3, STRIP)
    spots["q"] = _pad(d, at(2, "q"), p_bottom + 1.0)

    # inputs leave the gap at both ends on li
    d.wire("li", finger[0], LATCH_MIDDLE, -0.35, LATCH_MIDDLE)
    spots["s"] = _pad(d, -0.35, LATCH_MIDDLE, "li", horizontal=True)
    r_x = 4 * LATCH_PITCH + 1.07
    d.wire("li", finger[4], LATCH_MIDDLE, r_x, LATCH_MIDDLE)
    spots["r"] = _pad(d, r_x, LATCH_MIDDLE, "li", horizontal=True)

    trans = _place(drawing, d, x, y, LATCH_LEFT, False)
    return _ports(trans, spots)

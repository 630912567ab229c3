"""The slice core's four precharge gates: nMOS in isolated p-wells, pMOS in n-wells at their taps."""
from layout.devices import Row, pocket

WELL = 3.2
WALL = 1.0
EDGE = 1.03
POCKET_HEIGHT = 6.8
DNWELL_TO_NWELL = 4.6
PWELL_WIDTH = 2.6
GATE_W, GATE_L = 2.0, 0.35
PASS_W, PASS_L = 2.0, 0.15
INVP_W, INVP_L = 1.0, 0.25
INVN_W, INVN_L = 0.5, 0.15
PAIR_PITCH = 3.6

# one column a body potential: (tap net, nets of the strips)
COLUMNS = (("vhi", ["ref_hi", "vhi"]), ("vmid", ["pad", "vmid", "pad"]), ("vlo", ["ref_lo", "vlo"]))


def column_left(x, k):
    return x + EDGE + k * (WELL + WALL)


def draw_precharge(drawing, x, y):
    """Draws the gates with (x, y) at the deep n-well's lower left; returns port spots on met3."""
    ports = {}
    width = 2 * EDGE + 3 * WELL + 2 * WALL

    # isolated p-wells, one a tap potential
    _, ring_tap_y = pocket(drawing, x, y, x + width, y + POCKET_HEIGHT)
    for k in (1, 2):
        left = column_left(x, k) - WALL
        drawing.box("nwell", left, y, left + WALL, y + POCKET_HEIGHT)
    drawing.via(x + 0.5, ring_tap_y, "met1", "met3")
    ports["vdda"] = ("met3", x + 0.5, ring_tap_y)

    # nMOS rows over their body taps
    nmos = []
    for k, (body, strips) in enumerate(COLUMNS):
        left = column_left(x, k)
        tap_y = y + EDGE + 0.6
        drawing.tap("p", left + 0.45, tap_y - 0.205, left + WELL - 0.45, tap_y + 0.205)
        row = Row(drawing, "n", left + 0.45, y + EDGE + 1.3, GATE_W, GATE_L, strips, ["pre"] * (len(strips) - 1))
        sx = row.strip_x[strips.index(body)]
        drawing.wire("met1", sx, row.y0 + GATE_W / 2, sx, tap_y)
        nmos.append((row, tap_y))

    # pre across the three rows
    gates = [row.gate_contact["top"] for row, _ in nmos]
    for gx, gy in gates:
        drawing.via(gx, gy, "li", "met2")
    drawing.wire("met2", gates[0][0], gates[0][1], gates[-1][0], gates[-1][1])

    # pMOS in n-wells at their taps, below the deep n-well
    top = y - DNWELL_TO_NWELL
    pmos = []
    for k, (body, strips) in enumerate(COLUMNS):
        left = column_left(x, k) - 0.2
        row_y = top - 1.3 - PASS_W
        if body == "vmid":
            names, sides = ["preb0", "preb1"], ["top", "bottom"]
        else:
            names, sides = ["preb_" + body], ["top"]
        row = Row(drawing, "p", left + 0.6, row_y, PASS_W, PASS_L, strips, names, sides=sides)
        tap_y = row_y - 1.6
        drawing.box("nwell", left, tap_y - 0.6, left + PWELL_WIDTH, top)
        drawing.tap("n", left + 0.35, tap_y - 0.205, left + PWELL_WIDTH - 0.35, tap_y + 0.205)
        sx = row.strip_x[strips.index(body)]
        if body == "vmid":
            # the bottom gate's wire passes under the row, so this source reaches its tap on met3
            drawing.via(sx, row.y0 + 0.4, "met1", "met3", horizontal=False)
            drawing.via(sx, tap_y, "met1", "met3", horizontal=False)
            drawing.wire("met3", sx, row.y0 + 0.4, sx, tap_y, 0.3)
        else:
            drawing.wire("met1", sx, row.y0 + PASS_W / 2, sx, tap_y)
        pmos.append((row, tap_y, left))
    bottom = pmos[0][1] - 0.6

    # node and body nets joined on met3 between the two blocks
    for (body, strips), (nrow, ntap), (prow, ptap, _) in zip(COLUMNS, nmos, pmos):
        for k, net in enumerate(strips):
            if net == body:
                continue
            nx, ny = nrow.strip_x[k], nrow.y0 + GATE_W / 2
            px, py = prow.strip_x[k], prow.y0 + PASS_W - 0.4
            drawing.via(nx, ny, "met1", "met3", horizontal=False)
            drawing.via(px, py, "met1", "met3", horizontal=False)
            jog = top + 1.0 + 0.8 * k
            drawing.path("met3", [(nx, ny), (nx, jog), (px, jog), (px, py)], 0.3)
            ports[net] = ("met3", nx, ny)
        if strips.count("pad") == 2:
            mid = nrow.y0 + GATE_W / 2
            drawing.wire("met2", nrow.strip_x[0], mid, nrow.strip_x[2], mid)
        side_x = nrow.x1 + 0.6
        drawing.via(side_x, ntap, "met1", "met3", horizontal=False)
        px = prow.strip_x[strips.index(body)]
        if body != "vmid":
            drawing.via(px, ptap, "met1", "met3", horizontal=False)
        drawing.path("met3", [(side_x, ntap), (side_x, ptap), (px, ptap)], 0.3)
        ports[body] = ("met3", side_x, ntap)

    # local inverters, two rows of two; gates face each other between the rows
    inv_top = bottom - 4.0
    inv_left = x + EDGE
    tap_n_y = inv_top - 0.4
    p_y = tap_n_y - 0.7 - INVP_W
    n_y = p_y - 1.2 - INVN_W
    tap_p_y = n_y - 0.7
    outputs = {}
    pre_spots = []
    last_right = inv_left
    for k, (first, second) in enumerate((("preb_vhi", "preb0"), ("preb1", "preb_vlo"))):
        ox = inv_left + k * PAIR_PITCH
        prow = Row(drawing, "p", ox, p_y, INVP_W, INVP_L, [first, "vsw", second], ["pre", "pre"],
                   sides=["bottom", "bottom"])
        # the nMOS row centred under the pMOS row; the outputs jog by the difference in pitch
        n_pitch = INVN_L + 0.28
        nrow = Row(drawing, "n", prow.strip_x[1] - n_pitch - 0.145, n_y, INVN_W, INVN_L,
                   [first, "vssa", second], ["pre", "pre"])
        jog_y = n_y + INVN_W + 0.2
        for j, net in ((0, first), (2, second)):
            px, nx = prow.strip_x[j], nrow.strip_x[j]
            drawing.path("met1", [(px, prow.y0 + INVP_W / 2), (px, jog_y), (nx, jog_y), (nx, n_y + INVN_W / 2)])
            outputs[net] = (px, prow.y0 + INVP_W / 2)
        gx, gy = prow.gate_contact["bottom"]
        _, ny = nrow.gate_contact["top"]
        drawing.wire("li", gx, gy, gx, ny, 0.17)
        pre_spots.append((gx, gy))
        drawing.wire("met1", prow.strip_x[1], prow.y0 + INVP_W / 2, prow.strip_x[1], tap_n_y)
        drawing.wire("met1", nrow.strip_x[1], n_y + INVN_W / 2, nrow.strip_x[1], tap_p_y)
        last_right = prow.x1
    drawing.box("nwell", inv_left - 0.6, p_y - 0.4, last_right + 1.4, tap_n_y + 0.6)
    drawing.tap("n", inv_left - 0.2, tap_n_y - 0.205, last_right + 1.0, tap_n_y + 0.205)
    drawing.tap("p", inv_left - 0.2, tap_p_y - 0.205, last_right + 1.0, tap_p_y + 0.205)
    drawing.via(last_right + 0.6, tap_n_y, "met1", "met3")
    ports["vsw"] = ("met3", last_right + 0.6, tap_n_y)
    drawing.via(last_right + 0.6, tap_p_y, "met1", "met3")
    ports["vssa"] = ("met3", last_right + 0.6, tap_p_y)

    # pre from the pass gates down to the inverters, left of everything
    pre_x = x - 1.5
    for gx, gy in pre_spots:
        drawing.via(gx, gy, "li", "met2")
        drawing.wire("met2", gx, gy, pre_x, gy)
    drawing.wire("met2", pre_x, pre_spots[0][1], pre_x, gates[0][1])
    drawing.wire("met2", pre_x, gates[0][1], gates[0][0], gates[0][1])
    ports["pre"] = ("met2", pre_x, gates[0][1])

    # inverter outputs to the pMOS gates: met2 up, met1 across in a channel, met2 up a gap
    gap01 = pmos[0][2] + PWELL_WIDTH
    gap12 = pmos[1][2] + PWELL_WIDTH
    routes = (("preb_vhi", pmos[0][0].gate_contact["top"], pmos[0][2] - 0.45, bottom - 0.8),
              ("preb0", pmos[1][0].gate_contact["top"], gap01 + 0.4, bottom - 1.3),
              ("preb1", pmos[1][0].gate_contact["bottom"], gap12 + 0.4, bottom - 1.8),
              ("preb_vlo", pmos[2][0].gate_contact["top"], gap12 + 1.1, bottom - 2.3))
    for net, (cx, cy), gap_x, channel in routes:
        ox, oy = outputs[net]
        drawing.via(ox, oy, "met1", "met2", horizontal=False)
        drawing.wire("met2", ox, oy, ox, channel)
        drawing.via(ox, channel, "met1", "met2")
        drawing.wire("met1", ox, channel, gap_x, channel)
        drawing.via(gap_x, channel, "met1", "met2")
        drawing.wire("met2", gap_x, channel, gap_x, cy)
        drawing.via(gap_x, cy, "met1", "met2")
        drawing.wire("met1", gap_x, cy, cx, cy)
        drawing.via(cx, cy, "li", "met1")
    return ports

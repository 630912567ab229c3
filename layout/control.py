"""The slice core's header, rail decap and self-setting gate."""
from layout.devices import Row, grid

TAP = 0.41
STRIP = 0.23
PAD = 0.4

# header and decap
DECAP_W, DECAP_L = 10.0, 5.0
HEAD_W, HEAD_L = 8.0, 0.5
FLOOR = 0.13
DECAP_Y = 0.95
HEAD_Y = 2.15
STRAP_SPLIT = 4.0

# self-setting gate
LOGIC_Y = 12.15
CAP_W, CAP_L = 2.0, 1.0
SLOW_W, SLOW_L = 0.42, 3.0
FAST_W, FAST_L = 0.42, 0.15
WIDE_W = 0.84
CHANNEL = 3.0
GROUP_GAP = 0.8
OAI_GAP = 0.5

# met1 and met2 tracks in the channel, above the nMOS top
PRE_TRACK = 1.0
DOWN_TRACK = 1.45
UP_TRACK = 1.9


def _strip_pad(drawing, row, k):
    """met1 over a short strip, long enough for the minimum area."""
    sx = row.strip_x[k]
    middle = (row.y0 + row.y1) / 2
    drawing.wire("met1", sx, middle - 0.1, sx, middle + 0.1, STRIP)


def _square(drawing, layer, x, y):
    drawing.square(layer, x, y, PAD)


def _via_line(drawing, x1, x2, y):
    """met1 to met2 cuts along a horizontal met1 band."""
    count = int((x2 - x1 - 0.15) / 0.35) + 1
    start = grid((x1 + x2) / 2 - (count - 1) * 0.35 / 2) / 1000
    for k in range(count):
        drawing.square("via", start + k * 0.35, y, 0.15)


def _via_column(drawing, x, y1, y2):
    count = int((y2 - y1) / 0.5) + 1
    for k in range(count):
        drawing.via(x, y1 + k * 0.5, "met1", "met2", horizontal=False)


def _nor(drawing, x, n_top, p_bottom, inputs, output, middle, track):
    """Long-channel pMOS in series over two nMOS and the gate capacitor; returns input and output spots."""
    first, second = inputs
    a = Row(drawing, "p", x, p_bottom, SLOW_W, SLOW_L, ["vsw", middle], [first], sides=["bottom"])
    b = Row(drawing, "p", a.strip_x[1] - 0.145, p_bottom, SLOW_W, SLOW_L, [middle, output], [second],
            sides=["bottom"])
    _strip_pad(drawing, a, 1)

    n_bottom = n_top - FAST_W
    left = Row(drawing, "n", a.finger_x[0] - 0.36, n_bottom, FAST_W, FAST_L, ["vssa", output], [first],
               sides=["top"])
    right = Row(drawing, "n", b.finger_x[0] - 0.36, n_bottom, FAST_W, FAST_L, [output, "vssa"], [second],
                sides=["top"])
    cap_x = (left.x1 + right.x0) / 2 - (CAP_L + 0.57) / 2
    cap = Row(drawing, "n", cap_x, n_top - CAP_W, CAP_W, CAP_L, ["vssa", "vssa"], [output], sides=["top"])
    drawing.box("nsdm", left.x0 - 0.125, cap.y0 - 0.125, right.x1 + 0.125, n_top + 0.125)

    # inputs joined across the channel on li
    p_bar = p_bottom - 0.6
    n_bar = n_top + 0.6
    spots = {}
    for net, px in ((first, a.finger_x[0]), (second, b.finger_x[0])):
        drawing.wire("li", px, n_bar, px, p_bar, 0.17)
        drawing.via(px, p_bar, "li", "met2")
        _square(drawing, "met2", px, p_bar)
        spots[net] = (px, p_bar)

    # output on met1 along the nMOS bar
    cap_gate = cap.gate_contact["top"]
    drawing.via(cap_gate[0], cap_gate[1], "li", "met1")
    drain = b.strip_x[1]
    for sx in (left.strip_x[1], right.strip_x[0]):
        drawing.wire("met1", sx, n_top - FAST_W / 2, sx, n_bar, STRIP)
    drawing.wire("met1", left.strip_x[1], n_bar, drain, n_bar, STRIP)
    drawing.wire("met1", drain, (b.y0 + b.y1) / 2, drain, n_bar, STRIP)
    drawing.via(drain, n_top + track, "met1", "met2", horizontal=False)

    # sources to the rails
    rails = [(a, 0, "up"), (left, 0, "down"), (right, 1, "down"), (cap, 0, "down"), (cap, 1, "down")]
    return spots, (drain, n_top + track), rails, b.x1


def draw_control(drawing, x, y):
    """Draws the sub-cell with its lower left at (x, y); returns port spots on met2."""
    ports = {}

    # rail decap over its substrate tap
    decap = Row(drawing, "n", x + 0.6, y + DECAP_Y, DECAP_W, DECAP_L, ["vssa"] * 3, ["vsw", "vsw"])
    for sx in decap.strip_x:
        drawing.wire("met1", sx, decap.y0 + 1.0, sx, y + FLOOR + TAP / 2, STRIP)

    # decap gate contacted all along its bar, so its charge reaches vsw through little poly
    bar_x, bar_y = decap.gate_contact["top"]
    bar_half = DECAP_L + 0.14
    count = int((2 * (bar_half - 0.24) - 0.17) / 0.36) + 1
    count -= 1 - count % 2
    half = ((count - 1) * 0.36 + 0.17) / 2
    drawing.cut_line("licon", "poly", "li", bar_x - half, bar_y - 0.085, bar_x + half, bar_y + 0.085)
    drawing.box("npc", bar_x - half - 0.1, bar_y - 0.185, bar_x + half + 0.1, bar_y + 0.185)
    drawing.cut_line("mcon", "li", "met1", bar_x - half, bar_y - 0.085, bar_x + half, bar_y + 0.085)
    drawing.box("met1", bar_x - half - 0.06, bar_y - 0.2, bar_x + half + 0.06, bar_y + 0.2)
    _via_line(drawing, bar_x - half, bar_x + half, bar_y)

    # header in its own well at vdda
    head_x = decap.x1 + 0.9
    head = Row(drawing, "p", head_x, y + HEAD_Y, HEAD_W, HEAD_L, ["vdda", "vsw", "vdda", "vsw", "vdda"],
               ["pd"] * 4, sides=["bottom"] * 4)
    tap_x = head.x1 + 0.35
    drawing.tap("n", tap_x, head.y0, tap_x + TAP, head.y1)
    drawing.box("nwell", head_x - 0.3, head.y0 - 0.3, tap_x + TAP + 0.3, head.y1 + 0.3)
    pd_x, pd_y = head.gate_contact["bottom"]
    drawing.via(pd_x, pd_y, "li", "met2")
    _square(drawing, "met2", pd_x, pd_y)
    ports["pd"] = ("met2", pd_x, pd_y)

    # vdda strap on the lower half of the header, vsw strap on the upper half and over the decap
    split = head.y0 + STRAP_SPLIT
    for sx in head.strip_x[0::2] + [tap_x + TAP / 2]:
        _via_column(drawing, sx, head.y0 + 0.4, split - 0.4)
    for sx in head.strip_x[1::2]:
        _via_column(drawing, sx, split + 0.4, head.y1 - 0.3)
    drawing.box("met2", head_x - 0.1, head.y0 + 0.1, tap_x + TAP + 0.1, split - 0.15)
    ports["vdda"] = ("met2", (head_x + tap_x + TAP) / 2, head.y0 + 1.0)
    strap_top = bar_y + 0.3
    drawing.box("met2", x + 0.1, split + 0.15, tap_x + TAP + 0.1, strap_top)
    drawing.box("met2", x + 0.1, decap.y0 + 0.2, decap.x1 + 0.1, strap_top)
    ports["vsw"] = ("met2", head.strip_x[2], split + 2.0)

    # self-setting gate
    base = y + LOGIC_Y
    n_top = base + TAP + 0.4 + CAP_W
    p_bottom = n_top + CHANNEL
    y_pre, y_up = n_top + PRE_TRACK, n_top + UP_TRACK

    group_x = x + 0.6
    up_spots, up_out, up_rails, group_right = _nor(drawing, group_x, n_top, p_bottom, ("up_p", "up_n"),
                                                   "wait_up", "nu_m", UP_TRACK)
    down_x = group_right + GROUP_GAP
    down_spots, down_out, down_rails, group_right = _nor(drawing, down_x, n_top, p_bottom, ("dn_p", "dn_n"),
                                                         "wait_dn", "nd_m", DOWN_TRACK)
    for net, (px, py) in list(up_spots.items()) + list(down_spots.items()):
        ports[net] = ("met2", px, py)

    # OAI21 and preset inverter, one column a gate net
    oai_x = group_right + 1.0
    columns = (("preset", ["preset_b", "vsw"], ["preset_b", "vssa"]),
               ("preset_b", ["vsw", "pre"], ["vssa", "oa_n"]),
               ("wait_dn", ["pre", "oa_m"], ["oa_n", "pre"]),
               ("wait_up", ["oa_m", "vsw"], ["pre", "oa_n"]))
    prows, nrows = [], []
    for k, (gate, p_strips, n_strips) in enumerate(columns):
        cx = oai_x + k * (0.72 + OAI_GAP)
        prows.append(Row(drawing, "p", cx, p_bottom, WIDE_W, FAST_L, p_strips, [gate], sides=["bottom"]))
        nrows.append(Row(drawing, "n", cx, n_top - FAST_W, FAST_W, FAST_L, n_strips, [gate], sides=["top"]))
        fx = prows[-1].finger_x[0]
        drawing.wire("li", fx, n_top + 0.6, fx, p_bottom - 0.6, 0.17)
    drawing.box("psdm", prows[0].x0 - 0.125, p_bottom - 0.125, prows[-1].x1 + 0.125, p_bottom + WIDE_W + 0.125)
    drawing.box("nsdm", nrows[0].x0 - 0.125, n_top - FAST_W - 0.125, nrows[-1].x1 + 0.125, n_top + 0.125)
    for row in nrows:
        _strip_pad(drawing, row, 0)
        _strip_pad(drawing, row, 1)
    p_mid = p_bottom + WIDE_W / 2
    n_mid = n_top - FAST_W / 2

    # neighbouring strips of one net joined on li
    def jumper(left, right, y_mid):
        drawing.wire("li", left.strip_x[1], y_mid, right.strip_x[0], y_mid, 0.17)

    jumper(prows[1], prows[2], p_mid)
    jumper(prows[2], prows[3], p_mid)
    jumper(nrows[1], nrows[2], n_mid)
    jumper(nrows[2], nrows[3], n_mid)

    # oa_n closes under the nMOS
    under = n_top - FAST_W - 0.35
    for sx in (nrows[2].strip_x[0], nrows[3].strip_x[1]):
        drawing.wire("li", sx, n_mid, sx, under, 0.17)
    drawing.wire("li", nrows[2].strip_x[0], under, nrows[3].strip_x[1], under, 0.17)

    # preset_b across the channel and on to its gate
    sx = prows[0].strip_x[0]
    drawing.wire("met1", sx, p_mid, sx, n_mid, STRIP)
    gx = prows[1].finger_x[0]
    drawing.via(gx, y_up, "li", "met1")
    drawing.wire("met1", sx, y_up, gx, y_up)

    # preset in from the left at the nMOS bar
    preset_x = oai_x - 0.5
    fx = prows[0].finger_x[0]
    drawing.wire("li", preset_x, n_top + 0.6, fx, n_top + 0.6, 0.17)
    drawing.via(preset_x, n_top + 0.6, "li", "met2")
    _square(drawing, "met2", preset_x, n_top + 0.6)
    ports["preset"] = ("met2", preset_x, n_top + 0.6)

    # pre through the gaps beside wait_dn
    p_gap = (prows[1].x1 + prows[2].x0) / 2
    n_gap = (nrows[2].x1 + nrows[3].x0) / 2
    drawing.via(p_gap, p_mid, "li", "met1", horizontal=False)
    drawing.via(n_gap, n_mid, "li", "met1", horizontal=False)
    drawing.path("met1", [(p_gap, p_mid), (p_gap, y_pre), (n_gap, y_pre), (n_gap, n_mid)])
    drawing.via(n_gap, y_pre, "met1", "met2")
    _square(drawing, "met2", n_gap, y_pre)
    ports["pre"] = ("met2", n_gap, y_pre)

    # wait_up and wait_dn across on met2
    for (ox, oy), row in ((down_out, prows[2]), (up_out, prows[3])):
        gx = row.finger_x[0]
        drawing.via(gx, oy, "li", "met2")
        drawing.wire("met2", ox, oy, gx, oy)

    # well and substrate taps
    right = prows[3].x1 + 1.0
    tap_n = p_bottom + WIDE_W + 0.4 + TAP / 2
    tap_p = base + TAP / 2
    drawing.tap("n", x + 0.3, tap_n - TAP / 2, right, tap_n + TAP / 2)
    drawing.box("nwell", x, p_bottom - 0.3, right + 0.3, tap_n + TAP / 2 + 0.3)
    drawing.tap("p", x + 0.3, tap_p - TAP / 2, right, tap_p + TAP / 2)
    drawing.tap("p", x + 0.3, y + FLOOR, right, y + FLOOR + TAP)
    for row, k, way in up_rails + down_rails + [(prows[0], 1, "up"), (prows[1], 0, "up"), (prows[3], 1, "up"),
                                                (nrows[0], 1, "down"), (nrows[1], 0, "down")]:
        sx = row.strip_x[k]
        drawing.wire("met1", sx, (row.y0 + row.y1) / 2, sx, tap_n if way == "up" else tap_p, STRIP)

    # vsw down the left edge to the strap, vssa down the right edge to the lower tap
    drawing.via(x + 0.35, tap_n, "met1", "met2", horizontal=False)
    drawing.wire("met1", x + 0.35, tap_n, x + 1.0, tap_n, STRIP)
    drawing.wire("met2", x + 0.35, tap_n, x + 0.35, strap_top - 0.3, 0.5)
    edge = right - 0.3
    drawing.wire("met1", edge, tap_p, edge, y + FLOOR + TAP / 2, 0.4)

    # vssa rail on met1 and met2 over the lower tap, where the decap returns its current
    rail = (y + 0.1, y + FLOOR + TAP + 0.03)
    drawing.box("met1", x + 0.3, rail[0], right, rail[1])
    drawing.box("met2", x + 0.3, rail[0], right, rail[1])
    _via_line(drawing, x + 0.4, right - 0.1, y + FLOOR + TAP / 2)
    ports["vssa"] = ("met2", decap.strip_x[1], y + FLOOR + TAP / 2)
    return {net: (layer, round(px, 3), round(py, 3)) for net, (layer, px, py) in ports.items()}

"""The amplifiers' kick-cancelling dummies: one nMOS a gate on each input, drain and source on the clock."""
from layout.devices import Row

DUMMY_W, DUMMY_L = 4.0, 0.5
PITCH = 2.2
BUS_DROP = 0.6
SPUR_RISE = 1.0
SPUR_STEP = 0.67

# left to right, each dummy on its own island, so all four have the same diffusion edges
NETS = ("ref_hi", "pad", "pad", "ref_lo")


def draw_cancel(drawing, x, y, clock_x):
    """Draws the four dummies with the lower left of the first diffusion at (x, y).

    Returns the clock's spot on met2 on the bus at clock_x, which must lie between two islands,
    and for each input net the met3 spot at the right end of its spur, where the net's route
    takes it on. The spurs run on met3 at one level a net, the lowest for ref_lo, and the gates
    rise to them on met4.
    """
    rows = [Row(drawing, "n", x + k * PITCH, y, DUMMY_W, DUMMY_L, ["clk", "clk"], [net], sides=["top"])
            for k, net in enumerate(NETS)]

    # clock: every strip down to one met1 bus under the row
    bus_y = y - BUS_DROP
    for row in rows:
        for sx in row.strip_x:
            drawing.wire("met1", sx, y + 0.2, sx, bus_y, 0.23)
    drawing.wire("met1", rows[0].strip_x[0], bus_y, rows[-1].strip_x[-1], bus_y, 0.23)
    clock = (clock_x, bus_y)
    drawing.via(*clock, "met1", "met2")

    # gates: from each contact up to its net's spur
    levels = {"ref_lo": 0, "pad": 1, "ref_hi": 2}
    spots = {}
    for row, net in zip(rows, NETS):
        gx, gy = row.gate_contact["top"]
        level = gy + SPUR_RISE + levels[net] * SPUR_STEP
        drawing.via(gx, gy, "li", "met4", horizontal=False)
        drawing.wire("met4", gx, gy, gx, level)
        drawing.via(gx, level, "met3", "met4")
        spots.setdefault(net, []).append((gx, level))
    ports = {"clk": ("met2",) + clock}
    for net, points in spots.items():
        left, level = points[0]
        right = points[-1][0]
        if right > left:
            drawing.wire("met3", left, level, right, level)
        ports[net] = ("met3", right, level)
    return ports

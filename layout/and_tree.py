#!/usr/bin/env python3
"""Draws the AND tree: writes its GDS and, with --png, a picture of it."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.devices import Drawing, Row, close_implants, command_line, grid, mim  # noqa: E402

# The tree's axis is x = 0 and its bottom edge y = 0. The DN half is drawn right of the axis
# and copied as its mirror image for UP; the clock stages before clk_s, the merge clock and the
# vclk decap sit on the axis in the top cell.

# decap band: substrate tap, pd track at the header and clamp bars, diffusions, gate straps
SUB_Y = 0.4
PD_Y = 1.0
BAND_Y = 1.6
DECAP_W, DECAP_L = 10.0, 4.0
STRAP_Y = BAND_Y + DECAP_W + 0.6
VDDA_Y = 13.2
NWELL_Y = 12.8

# logic row: pMOS under the channel, nMOS over it, all pMOS tops and nMOS bottoms aligned
VCLK_Y = 14.0
VTREE_Y = 14.6
P_TOP = 18.2
TRACK0 = P_TOP + 1.4
PITCH = 0.6
TRACK_COUNT = 10
N_BOTTOM = TRACK0 + (TRACK_COUNT - 1) * PITCH + 1.3
N_SUB_Y = N_BOTTOM + 3.3

# channel tracks, counted from the pMOS side; nets of the axis and of each half share a track
# where their spans are apart
TRACK = {
    "clk": 0, "clk_mn": 0, "eval": 0,
    "pd": 1, "clk_m": 2, "clk_n": 3, "clk_p": 4,
    "clk_d": 5, "out": 5,
    "clk_s": 6, "x": 6,
    "dyn": 8, "foot": 9,
}
FULL = ("pd", "clk_m", "clk_n", "clk_p")
TO_AXIS = FULL + ("clk_s", "clk_d")

# inputs: gates at a 2.4 um pitch from INPUT_GATE, tracks above the nMOS tap, ports on the top edge
INPUT_PITCH = 2.4
INPUT_GATE = 12.76
INPUT_TRACK0 = N_SUB_Y + 1.0
TOP = INPUT_TRACK0 + 7 * PITCH + 1.0
# slice k's pair (up_b, dn_b) mirrors slice 3 - k's pair. Every UP track is INPUT_GATE + 3.6 um
# long; the DN tracks that cross the axis are 2.4 um longer than the two that do not.
PORT_X = {"up_b0": -1.2, "dn_b0": -2.4, "up_b1": -3.6, "dn_b1": -4.8,
          "up_b3": 1.2, "dn_b3": 2.4, "up_b2": 3.6, "dn_b2": 4.8}
# the wire that feeds each input gate, by half (-1 UP, 1 DN) and gate index counted outward
GATE_WIRE = {(-1, 0): "up_b2", (-1, 1): "up_b3", (-1, 2): "up_b0", (-1, 3): "up_b1",
             (1, 0): "dn_b1", (1, 1): "dn_b0", (1, 2): "dn_b3", (1, 3): "dn_b2"}
INPUT_TRACK = {"up_b2": 0, "dn_b1": 1, "up_b3": 2, "dn_b0": 3, "up_b0": 4, "dn_b3": 5, "up_b1": 6, "dn_b2": 7}

HALF_WIDTH = 37.6
OUT_X = 33.4
PD_X = -10.8
MIM_SIZE = 4.0
MIM_X = 26.8
MIM_Y = 14.9

RISER = 0.5
STRIP = 0.23
P_RAILS = {"vdda": VDDA_Y, "vtree": VTREE_Y, "vclk": VCLK_Y}


def track_y(net):
    return TRACK0 + TRACK[net] * PITCH


class Logic:
    """Places single rows in the two bands and wires their strips and gates to rails and tracks."""

    def __init__(self, drawing):
        self.d = drawing
        self.verticals = []
        self.pins = {}

    def vertical(self, x, y1, y2, net):
        self.d.wire("met1", x, y1, x, y2, STRIP)
        self.verticals.append((x, min(y1, y2), max(y1, y2), net))

    def to_track(self, x, y, net):
        near = [other for other in self.pins.get(net, []) if 0.01 < abs(other - x) < 0.42]
        assert not near, f"{net}: pins at {x:.3f} and {near[0]:.3f} too close for two vias"
        self.vertical(x, y, track_y(net), net)
        self.d.via(x, track_y(net), "met1", "met2", horizontal=False)
        self.pins.setdefault(net, []).append(x)

    def device(self, band, x, w, l, strips, gate, riser=1, fingers=1, bar=None):
        kind = "p" if band == "p" else "n"
        y = P_TOP - w if band == "p" else N_BOTTOM
        side = bar or ("top" if band == "p" else "bottom")
        row = Row(self.d, kind, x, y, w, l, strips, [gate] * fingers, sides=[side] * fingers)
        middle = y + w / 2
        for k, net in enumerate(strips):
            sx = row.strip_x[k]
            if band == "p" and net in P_RAILS:
                self.d.wire("met1", sx, middle, sx, P_RAILS[net], STRIP)
                if net != "vdda":
                    self.d.via(sx, P_RAILS[net], "met1", "met2", horizontal=False)
            elif band == "n" and net == "vssa":
                self.d.wire("met1", sx, middle, sx, N_SUB_Y, STRIP)
            elif net.startswith("_"):
                self.d.wire("met1", sx, middle - 0.2, sx, middle + 0.2, STRIP)
            else:
                self.to_track(sx, middle, net)
        if riser:
            cx, cy = row.gate_contact[side]
            rx = (row.x1 + RISER) if riser > 0 else (row.x0 - RISER)
            self.d.wire("li", cx, cy, rx, cy, 0.17)
            self.d.via(rx, cy, "li", "met1", horizontal=False)
            self.to_track(rx, cy, gate)
        return row

    def jumper(self, left, right):
        """Joins the facing strips of two neighbouring rows on li, for a node inside a stack."""
        y = (max(left.y0, right.y0) + min(left.y1, right.y1)) / 2
        self.d.wire("li", left.strip_x[-1], y, right.strip_x[0], y, 0.17)

    def tracks(self, reach=None):
        """Draws each net's track over its pins; with reach, the nets that cross the axis run on to it."""
        for net, xs in self.pins.items():
            if reach is not None and net in TO_AXIS:
                xs = xs + [reach]
            y = track_y(net)
            self.d.wire("met2", min(xs), y, max(xs), y, 0.2)


def check(verticals, spans):
    """Refuses two nets whose channel verticals or tracks touch."""
    faults = []
    for k, (x1, a1, b1, n1) in enumerate(verticals):
        for x2, a2, b2, n2 in verticals[k + 1:]:
            if n1 != n2 and abs(x1 - x2) < 0.4 and a1 < b2 + 0.3 and a2 < b1 + 0.3:
                faults.append(f"verticals {n1} at {x1:.3f} and {n2} at {x2:.3f} touch")
    for k, (y1, l1, r1, n1) in enumerate(spans):
        for y2, l2, r2, n2 in spans[k + 1:]:
            if n1 != n2 and abs(y1 - y2) < 0.3 and l1 < r2 + 0.5 and l2 < r1 + 0.5:
                faults.append(f"tracks {n1} and {n2} overlap at {y1:.2f}")
    assert not faults, "\n".join(faults)


def bar_strap(drawing, row, y):
    """Contacts a long gate bar all along, with met1 over it and vias to a met2 rail."""
    d = drawing
    left, right = row.finger_x[0] - row.l / 2, row.finger_x[-1] + row.l / 2
    centre = (left + right) / 2
    count = int((right - left - 0.5) / 0.36) + 1
    count -= 1 - count % 2
    half = ((count - 1) * 0.36 + 0.17) / 2
    d.cut_line("licon", "poly", "li", centre - half, y - 0.085, centre + half, y + 0.085)
    d.box("npc", centre - half - 0.1, y - 0.185, centre + half + 0.1, y + 0.185)
    d.cut_line("mcon", "li", "met1", centre - half, y - 0.085, centre + half, y + 0.085)
    d.box("met1", centre - half - 0.06, y - 0.2, centre + half + 0.06, y + 0.2)
    steps = int((2 * half - 0.15) / 0.5) + 1
    start = grid(centre - (steps - 1) * 0.25) / 1000
    for k in range(steps):
        d.square("via", start + k * 0.5, y, 0.15)


def band_device(drawing, kind, x, w, l, strips, gate, fingers, rail_of):
    """A device of the decap band: gate bar on the pd track below, strips down to the tap or up to a rail."""
    d = drawing
    row = Row(d, kind, x, BAND_Y, w, l, strips, [gate] * fingers, sides=["bottom"] * fingers)
    gx, gy = row.gate_contact["bottom"]
    if "vssa" in strips:
        # the substrate strips cross the bar on their way down, so the contact leaves sideways
        d.wire("li", gx, gy, row.x0 - RISER, gy, 0.17)
        gx = row.x0 - RISER
    d.via(gx, gy, "li", "met2")
    for k, net in enumerate(strips):
        sx = row.strip_x[k]
        if net == "vssa":
            d.wire("met1", sx, BAND_Y + w / 2, sx, SUB_Y, STRIP)
        else:
            d.wire("met1", sx, BAND_Y + w / 2, sx, rail_of[net], STRIP)
            if net != "vdda":
                d.via(sx, STRAP_Y, "met1", "met2", horizontal=False)
    return row


def draw_half(drawing):
    """The DN half, right of the axis; returns its wiring record and its input gate contacts."""
    d = drawing
    logic = Logic(d)

    # clk_s output devices of this half, and the clk_s clamp
    logic.device("p", 5.745, 2.5, 0.15, ["vclk", "clk_s", "vclk", "clk_s", "vclk"], "clk_d", fingers=4)
    logic.device("n", 6.175, 2.5, 0.15, ["vssa", "clk_s", "vssa"], "clk_d", fingers=2, riser=1)
    logic.device("n", 8.855, 1.0, 0.15, ["clk_s", "vssa"], "pd")

    # domino: foot, inputs with their gates up, precharge, keeper and eval inverter
    logic.device("n", 10.7, 2.0, 0.15, ["vssa", "foot"], "clk_m")
    inputs = []
    for k in range(4):
        x = INPUT_GATE + k * INPUT_PITCH - 0.36
        inputs.append(logic.device("n", x, 1.0, 0.15, ["foot", "dyn"], None, riser=0, bar="top"))
    gates = [row.gate_contact["top"] for row in inputs]
    logic.device("p", 13.6, 1.0, 0.15, ["vdda", "dyn"], "clk_m", riser=-1)
    logic.device("p", 16.35, 0.42, 1.0, ["vdda", "dyn"], "eval")
    logic.device("p", 18.5, 2.0, 0.15, ["vtree", "eval"], "dyn")
    logic.device("n", 21.0, 1.0, 0.15, ["vssa", "eval"], "dyn")

    # latch: clocked inverter from eval, clocked feedback from out, output inverter, clamp
    cp = logic.device("p", 21.0, 1.0, 0.15, ["x", "_a"], "clk_n", riser=-1)
    dp = logic.device("p", 22.12, 1.0, 0.15, ["_a", "vtree"], "eval")
    logic.jumper(cp, dp)
    cn = logic.device("n", 23.3, 1.0, 0.15, ["x", "_c"], "clk_p", riser=-1)
    dn = logic.device("n", 24.42, 1.0, 0.15, ["_c", "vssa"], "eval")
    logic.jumper(cn, dn)
    gp = logic.device("p", 24.3, 0.42, 0.15, ["x", "_e"], "clk_p", riser=-1)
    fp = logic.device("p", 25.42, 0.42, 0.15, ["_e", "vtree"], "out")
    logic.jumper(gp, fp)
    gn = logic.device("n", 26.7, 0.42, 0.15, ["x", "_f"], "clk_n", riser=-1)
    fn = logic.device("n", 27.82, 0.42, 0.15, ["_f", "vssa"], "out")
    logic.jumper(gn, fn)
    logic.device("p", 28.0, 3.0, 0.15, ["vtree", "out"], "x", riser=-1)
    logic.device("n", 29.6, 1.5, 0.15, ["vssa", "out"], "x")
    logic.device("n", 31.4, 1.0, 0.15, ["out", "vssa"], "pd")

    # wake capacitor over the latch, bottom plate on vtree, top plate strapped to x
    left, bottom = MIM_X, MIM_Y
    d.box("met3", left - 0.3, VTREE_Y - 0.3, left + MIM_SIZE + 0.3, bottom + MIM_SIZE + 0.3)
    mim(d, left, bottom, left + MIM_SIZE, bottom + MIM_SIZE)
    for k in range(4):
        d.via(left + 0.5 + k * 1.0, VTREE_Y, "met2", "met3")
    strap_x = left + MIM_SIZE / 2
    d.wire("met4", strap_x, bottom + MIM_SIZE - 0.5, strap_x, track_y("x"), 0.6)
    d.via(strap_x, track_y("x"), "met2", "met4", horizontal=False)
    logic.pins["x"].append(strap_x)

    # out down to the bottom edge on met3
    d.via(OUT_X, track_y("out"), "met2", "met3", horizontal=False)
    d.wire("met3", OUT_X, track_y("out"), OUT_X, 0.3)
    logic.pins["out"].append(OUT_X)
    logic.tracks(reach=0.0)

    # rails of the logic row
    d.wire("met2", 0.0, VTREE_Y, HALF_WIDTH - 1.2, VTREE_Y, 0.3)
    d.wire("met2", 0.0, VCLK_Y, 8.0, VCLK_Y, 0.3)
    d.tap("n", 0.0, VDDA_Y - 0.205, HALF_WIDTH - 0.3, VDDA_Y + 0.205)
    d.box("met1", 0.0, VDDA_Y - 0.24, HALF_WIDTH, VDDA_Y + 0.24)
    d.box("nwell", 0.0, NWELL_Y, HALF_WIDTH, P_TOP + 0.5)
    d.tap("p", 0.0, N_SUB_Y - 0.205, HALF_WIDTH - 0.3, N_SUB_Y + 0.205)
    d.box("met1", 0.0, N_SUB_Y - 0.24, HALF_WIDTH, N_SUB_Y + 0.24)

    # decap band: vclk header and clamp at the vclk rail's end, vtree decap, clamp and header outside
    rails = {"vdda": VDDA_Y, "vclk": STRAP_Y, "vtree": STRAP_Y}
    header = band_device(d, "p", 18.0, 10.5, 0.5, ["vdda", "vclk", "vdda", "vclk", "vdda"], "pd", 4, rails)
    d.box("nwell", header.x0 - 0.3, BAND_Y - 0.3, header.x1 + 0.3, NWELL_Y + 0.1)
    clamp = band_device(d, "n", 22.3, 2.0, 0.15, ["vclk", "vssa"], "pd", 1, rails)
    decap = Row(d, "n", 23.5, BAND_Y, DECAP_W, DECAP_L, ["vssa"] * 3, ["vtree"] * 2)
    for sx in decap.strip_x:
        d.wire("met1", sx, BAND_Y + DECAP_W / 2, sx, SUB_Y, STRIP)
    bar_strap(d, decap, STRAP_Y)
    band_device(d, "n", 33.2, 1.0, 0.15, ["vtree", "vssa"], "pd", 1, rails)
    head = band_device(d, "p", 34.7, 4.0, 0.5, ["vdda", "vtree", "vdda"], "pd", 2, rails)
    d.box("nwell", head.x0 - 0.3, BAND_Y - 0.3, head.x1 + 0.3, NWELL_Y + 0.1)
    d.box("met2", decap.x0, STRAP_Y - 0.2, head.x1 - 0.5, VTREE_Y + 0.15)
    d.wire("met2", 0.0, STRAP_Y, clamp.x1 + 0.1, STRAP_Y, 0.4)

    # substrate tap and pd track along the bottom, vssa strap up the side edge on met3
    d.tap("p", 0.0, SUB_Y - 0.205, HALF_WIDTH - 0.3, SUB_Y + 0.205)
    d.box("met1", 0.0, SUB_Y - 0.24, HALF_WIDTH, SUB_Y + 0.24)
    d.wire("met2", 0.0, PD_Y, head.x1 - 0.5, PD_Y, 0.3)
    side = HALF_WIDTH - 0.5
    d.via(side, SUB_Y, "met1", "met3", horizontal=False)
    d.via(side, N_SUB_Y, "met1", "met3", horizontal=False)
    d.wire("met3", side, SUB_Y, side, N_SUB_Y, 0.6)
    close_implants(d)
    return logic, gates


def mirrored(logic):
    """The wiring record of a half and of its mirror image, for the collision check."""
    verticals, spans = [], []
    for sign, suffix in ((1, "_dn"), (-1, "_up")):
        for x, y1, y2, net in logic.verticals:
            verticals.append((sign * x, y1, y2, net if net in TO_AXIS else net + suffix))
        for net, xs in logic.pins.items():
            xs = [sign * x for x in xs] + ([0.0] if net in TO_AXIS else [])
            spans.append((track_y(net), min(xs), max(xs), net if net in TO_AXIS else net + suffix))
    return verticals, spans


def draw(layout):
    half = Drawing("and_tree_half", layout)
    logic, gates = draw_half(half)
    d = Drawing("and_tree", layout)
    axis = Logic(d)

    # the two halves
    for trans in (db.Trans(), db.Trans.M90):
        d.cell.insert(db.CellInstArray(half.cell.cell_index(), trans))

    # clock stages on the axis: the third stage centred, the first two left, the merge clock right
    axis.device("p", -0.575, 3.0, 0.15, ["vclk", "clk_d", "vclk"], "clk_p", riser=-1, fingers=2)
    axis.device("n", -0.575, 1.5, 0.15, ["vssa", "clk_d", "vssa"], "clk_p", riser=-1, fingers=2)
    axis.device("p", -2.395, 2.0, 0.15, ["vtree", "clk_n"], "clk", riser=-1)
    axis.device("n", -2.395, 1.0, 0.15, ["vssa", "clk_n"], "clk", riser=-1)
    axis.device("p", -4.645, 2.0, 0.15, ["vtree", "clk_p", "vtree"], "clk_n", riser=-1, fingers=2)
    axis.device("n", -4.645, 2.0, 0.15, ["vssa", "clk_p"], "clk_n", riser=-1)
    axis.device("p", 1.675, 1.0, 0.15, ["clk_mn", "vtree"], "clk_s")
    axis.device("n", 1.675, 0.5, 0.15, ["clk_mn", "vssa"], "clk_s")
    axis.device("p", 3.495, 2.0, 0.15, ["vtree", "clk_m"], "clk_mn")
    axis.device("n", 3.495, 1.0, 0.15, ["vssa", "clk_m"], "clk_mn")

    # clk up from the bottom edge, clk_s up to the top edge, both on the axis
    d.via(0.0, track_y("clk"), "met2", "met3", horizontal=False)
    d.wire("met3", 0.0, 0.3, 0.0, track_y("clk"))
    axis.pins["clk"].append(0.0)
    d.via(0.0, track_y("clk_s"), "met2", "met3", horizontal=False)
    d.wire("met3", 0.0, track_y("clk_s"), 0.0, TOP - 0.3)
    axis.pins["clk_s"].append(0.0)
    axis.tracks()

    # pd from the bottom edge to the band's track and the channel's
    d.via(PD_X, PD_Y, "met2", "met3", horizontal=False)
    d.via(PD_X, track_y("pd"), "met2", "met3", horizontal=False)
    d.wire("met3", PD_X, 0.3, PD_X, track_y("pd"))

    # vclk decap centred on the axis, under its rail, with jumpers up to the logic row's vclk rail
    decap = Row(d, "n", -17.265, BAND_Y, DECAP_W, DECAP_L, ["vssa"] * 9, ["vclk"] * 8)
    for sx in decap.strip_x:
        d.wire("met1", sx, BAND_Y + DECAP_W / 2, sx, SUB_Y, STRIP)
    bar_strap(d, decap, STRAP_Y)
    for x in (-6.9, 6.9):
        d.wire("met2", x, STRAP_Y, x, VCLK_Y, 0.3)

    # inputs: down from the top edge, along their track, down onto the gate
    for (sign, index), wire in GATE_WIRE.items():
        port_x = PORT_X[wire]
        gate_x, gate_y = gates[index]
        gate_x *= sign
        y = INPUT_TRACK0 + INPUT_TRACK[wire] * PITCH
        d.wire("met3", port_x, TOP - 0.3, port_x, y)
        d.via(port_x, y, "met2", "met3", horizontal=False)
        d.wire("met2", port_x, y, gate_x, y, 0.2)
        d.via(gate_x, y, "met2", "met3", horizontal=False)
        d.wire("met3", gate_x, y, gate_x, gate_y)
        d.via(gate_x, gate_y, "li", "met3", horizontal=False)

    # the collision check over both halves and the axis
    verticals, spans = mirrored(logic)
    verticals += axis.verticals
    spans += [(track_y(net), min(xs), max(xs), net) for net, xs in axis.pins.items()]
    check(verticals, spans)

    close_implants(d)

    # ports on metal in the top cell
    spots = ports()
    for name, (layer, x, y) in spots.items():
        if layer == "met3":
            d.wire("met3", x, y, x, y + (0.6 if y < TOP / 2 else -0.6))
        d.port(layer, name, x, y, 0.3)


def ports():
    """Port spots (layer, x, y) in um, the axis at x = 0 and the bottom edge at y = 0."""
    spots = {name: ("met3", x, TOP - 0.3) for name, x in PORT_X.items()}
    spots.update({
        "clk_s": ("met3", 0.0, TOP - 0.3),
        "clk": ("met3", 0.0, 0.3),
        "pd": ("met3", PD_X, 0.3),
        "up": ("met3", -OUT_X, 0.3),
        "dn": ("met3", OUT_X, 0.3),
        "vdda": ("met1", -HALF_WIDTH + 0.3, VDDA_Y),
        "vssa": ("met1", -HALF_WIDTH + 0.3, SUB_Y),
    })
    return {name: (layer, round(x, 3), round(y, 3)) for name, (layer, x, y) in spots.items()}


def main():
    command_line(__doc__, draw, (900, 560))


if __name__ == "__main__":
    main()

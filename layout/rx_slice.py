#!/usr/bin/env python3
"""Draws rx_slice, the ladder below slice_core, wired: writes its GDS and, with --png, a picture of it."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout import ladder, slice_core  # noqa: E402
from layout.devices import Drawing, command_line, grid  # noqa: E402

# the ladder's top edge below the core's lowest shape, room for a met3 track a net
GAP = 3.0
TRACKS = {"vssa": -0.9, "vdda": -1.7, "pd": -2.5}
# the core's vdda rail on met3 and the column where the ladder's vdda comes up to it
VDDA_RAIL_Y = 2.0
VDDA_X = 32.0
# pd leaves the header's gate contact on met2 to a via column clear of the core's met3
PD_X = 51.5
# pins on the side edges: signals on met3, supplies on met4
SUPPLY = 2.0
FAST_Y = -3.5
VDDA_LEFT_Y = 3.0
# below the fast track and clear of the ladder's met4 under it
VDDA_RIGHT_Y, VDDA_RIGHT = -5.2, 1.6
# the clock and the outputs to the tree climb the empty strip right of the lid to pins near the top
CLIMB = {"clk": (57.0, 101.0), "up_b": (58.0, 99.6), "dn_b": (59.0, 98.2)}


def place(top, child, x, y):
    top.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(db.Point(grid(x), grid(y)))))


def draw(layout):
    """Draws the slice and returns its pins, name to (layer, x, y) at each pin's centre.

    Side pins sit flush inside the left or right edge, and the supplies, on both edges, are keyed
    vdda_left, vdda_right, vssa_left and vssa_right. pad is the landing's centre on the top edge.
    """
    core = Drawing("slice_core", layout)
    core_ports = slice_core.draw(core)
    taps = Drawing("ladder", layout)
    ladder_ports = ladder.draw(taps)
    d = Drawing("rx_slice", layout)
    pins = {}

    # placement: the ladder's vmid stub under the core's vmid port
    dx = core_ports["vmid"][1] - ladder_ports["vmid"][1]
    dy = core.cell.dbbox().bottom - GAP - taps.cell.dbbox().top
    place(d, core, 0, 0)
    place(d, taps, dx, dy)
    stub = {net: (x + dx, y + dy) for net, (_, x, y) in ladder_ports.items()}
    left, right = d.cell.dbbox().left, d.cell.dbbox().right

    def to_edge(name, layer, x, y, edge, width=0.3, key=None):
        """A wire from x out to the edge, with the pin flush inside the edge at its end."""
        end = edge + width / 2 if edge < x else edge - width / 2
        d.wire(layer, x, y, end, y, width)
        d.port(layer, name, end, y, width)
        pins[key or name] = (layer, round(end, 3), round(y, 3))

    # taps straight up on met4 into the core's tap ports
    for net in ("vhi", "vmid", "vlo"):
        x, y = stub[net]
        _, core_x, core_y = core_ports[net]
        assert abs(core_x - x) < 1e-6, f"{net} stub is not under the core's port"
        d.wire("met4", x, y, x, core_y, 0.6)
        d.via(x, core_y, "met3", "met4", horizontal=False)
        d.cell.shapes(d.index["label_met4"]).insert(db.Text(net, db.Trans(grid(x), grid(y + GAP / 2))))

    # supplies and pd across the gap on met3, up into the core
    def jog(net, track, x_to):
        x, y = stub[net]
        d.wire("met4", x, y, x, track)
        d.via(x, track, "met3", "met4")
        d.wire("met3", x, track, x_to, track)

    _, trunk_x, _ = core_ports["vssa"]
    jog("vssa", TRACKS["vssa"], trunk_x)
    d.via(trunk_x, TRACKS["vssa"], "met3", "met4")
    d.wire("met4", trunk_x, TRACKS["vssa"], trunk_x, 0.0, 1.0)

    jog("vdda", TRACKS["vdda"], VDDA_X)
    d.via(VDDA_X, TRACKS["vdda"], "met3", "met4")
    d.wire("met4", VDDA_X, VDDA_RIGHT_Y, VDDA_X, VDDA_RAIL_Y)
    d.via(VDDA_X, VDDA_RAIL_Y, "met3", "met4")

    _, pd_x, pd_y = core_ports["pd"]
    d.wire("met2", pd_x, pd_y, PD_X, pd_y, 0.3)
    d.via(PD_X, pd_y, "met2", "met3", horizontal=False)
    jog("pd", TRACKS["pd"], PD_X)
    d.wire("met3", PD_X, TRACKS["pd"], PD_X, pd_y)

    # the pad's landing for the plate, on the top edge
    _, pad_x, landing_y = core_ports["landing"]
    d.via(pad_x, landing_y, "met4", "met5")
    d.port("met5", "pad", pad_x, landing_y, slice_core.LANDING)
    pins["pad"] = ("met5", round(pad_x, 3), round(landing_y, 3))

    # supplies at both edges: vssa from the ends of the lid's tie, vdda from the ladder's stub and
    # from the column down from the core's rail
    for key, edge in (("vssa_left", left), ("vssa_right", right)):
        _, x, y = core_ports[key]
        to_edge("vssa", "met4", x, y, edge, SUPPLY, key)
    x, _ = stub["vdda"]
    d.wire("met4", x, TRACKS["vdda"], x, VDDA_LEFT_Y, 0.6)
    to_edge("vdda", "met4", x, VDDA_LEFT_Y, left, SUPPLY, "vdda_left")
    to_edge("vdda", "met4", VDDA_X, VDDA_RIGHT_Y, right, VDDA_RIGHT, "vdda_right")

    # static controls and the latch outputs straight out
    x, y = stub["fast"]
    d.via(x, FAST_Y, "met3", "met4")
    to_edge("fast", "met3", x, FAST_Y, right)
    to_edge("pd", "met3", PD_X, pd_y, right)
    for name, edge in (("preset", right), ("hit_dn", right), ("hit_up", left)):
        _, x, y = core_ports[name]
        to_edge(name, "met3", x, y, edge)

    # clock and outputs up the strip on met2
    for name, (x, y) in CLIMB.items():
        _, exit_x, track = core_ports[name]
        d.wire("met3", exit_x, track, x, track)
        for level in (track, y):
            d.via(x, level, "met2", "met3")
        d.wire("met2", x, track, x, y)
        to_edge(name, "met3", x, y, right)
    return pins


def main():
    command_line(__doc__, draw, (560, 770))


if __name__ == "__main__":
    main()

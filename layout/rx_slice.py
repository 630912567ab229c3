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
# the pad's landing on met5 for the plate, low on the pad's met4 column
LANDING_Y = 23.6
LANDING = 2.0


def place(top, child, x, y):
    top.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(db.Point(grid(x), grid(y)))))


def draw(layout):
    core = Drawing("slice_core", layout)
    core_ports = slice_core.draw(core)
    taps = Drawing("ladder", layout)
    ladder_ports = ladder.draw(taps)
    d = Drawing("rx_slice", layout)

    # placement: the ladder's vmid stub under the core's vmid port
    dx = core_ports["vmid"][1] - ladder_ports["vmid"][1]
    dy = core.cell.dbbox().bottom - GAP - taps.cell.dbbox().top
    place(d, core, 0, 0)
    place(d, taps, dx, dy)
    stub = {net: (x + dx, y + dy) for net, (_, x, y) in ladder_ports.items()}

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
    d.wire("met4", VDDA_X, TRACKS["vdda"], VDDA_X, VDDA_RAIL_Y)
    d.via(VDDA_X, VDDA_RAIL_Y, "met3", "met4")

    _, pd_x, pd_y = core_ports["pd"]
    d.wire("met2", pd_x, pd_y, PD_X, pd_y, 0.3)
    d.via(PD_X, pd_y, "met2", "met3", horizontal=False)
    jog("pd", TRACKS["pd"], PD_X)
    d.wire("met3", PD_X, TRACKS["pd"], PD_X, pd_y)

    # the pad's landing for the plate
    _, pad_x, _ = core_ports["pad"]
    d.via(pad_x, LANDING_Y, "met4", "met5")
    d.square("met5", pad_x, LANDING_Y, LANDING)

    # ports of rx_slice on metal, in the top cell
    for name in ("vdda", "vssa", "clk", "pd", "preset", "up_b", "dn_b", "hit_up", "hit_dn"):
        layer, x, y = core_ports[name]
        d.port(layer, name, x, y)
    d.port("met5", "pad", pad_x, LANDING_Y, LANDING)
    x, y = stub["fast"]
    d.port("met4", "fast", x, y, 0.6)


def main():
    command_line(__doc__, draw, (560, 770))


if __name__ == "__main__":
    main()

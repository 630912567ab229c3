#!/usr/bin/env python3
"""Draws rx_macro, four slices around the pad plates with the AND tree: writes its GDS and, with --png, a picture of it."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout import and_tree, rx_slice  # noqa: E402
from layout.devices import MIN_WIDTH, Drawing, command_line, grid  # noqa: E402

# The cluster's centre is the origin. Slices 0 and 1 lie left of the vertical axis, 3 and 2 right
# of it as their mirror images, 0 and 3 below the horizontal axis and 1 and 2 above it. The tree
# sits on the vertical axis below the cluster, between slices 0 and 3.

# plates and their shield
PLATE = 48.0
PITCH = 53.0
SHIELD = PITCH / 2 + PLATE / 2 + 2.0

# slices: inner edges GAP from the axis, top edges (the landing side) EDGE from the other axis
GAP = 45.0
EDGE = SHIELD + 0.5
TREE_TOP = -(SHIELD + 1.0)

# pad routes: met5 over bare field, with no metal of any net beneath (a met4 run of the pad's
# own net beneath added 4 fF), entering the plate's outer edge near its corner
ROUTE = 1.6
ROUTE_Y = -(PITCH / 2 + PLATE / 2 - 1.0)

# supplies: vssa on met4 and vdda on met5 over it, in the channels and round the edge
STRAP = (-GAP, -GAP + 3.0)
STRAP_TAP = -GAP + 1.5
RING = 4.0
RING_GAP = 0.5
NOTCH = 1.5

# side-channel tracks on met2, between the strap and the tree
TRACKS = {net: -41.5 + 0.5 * k for k, net in enumerate(("up_b", "dn_b", "clk", "hit_dn", "pd", "preset", "fast"))}
STATIC = ("pd", "preset", "fast")
# the bottom slice's decisions and clock turn to the tree on met3 under the shield, the one that
# ends nearest the axis highest, so that no drop to a tree input crosses another turn
TURN_Y = {"dn_b": -52.1, "up_b": -51.3, "clk": -50.5}
DROP_Y = -53.0
# the tree's input spots that each slice feeds, counted on the left half
TREE_INPUT = {("bottom", "up_b"): -1.2, ("bottom", "dn_b"): -2.4, ("top", "up_b"): -3.6,
              ("top", "dn_b"): -4.8}
# static buses below the tree and the macro's pins on the bottom edge
BUS_Y = {"pd": -100.0, "preset": -101.0, "fast": -102.0}
BOTTOM_PIN_X = {"preset": -20.0, "fast": 20.0}
# the tree's supply taps into the strap: vssa from its met3 edge strap, vdda from its met1 rail
TREE_VSSA_Y = 3.0
TREE_VDDA_Y = and_tree.VDDA_Y

SLICES = {0: (-1, -1), 1: (-1, 1), 2: (1, 1), 3: (1, -1)}


class Half:
    """Draws in left-half coordinates, mirrored about the vertical axis for the right half and
    about the horizontal axis where my is -1."""

    def __init__(self, drawing, mx, my=1):
        self.d, self.mx, self.my = drawing, mx, my

    def box(self, layer, x1, y1, x2, y2):
        self.d.box(layer, self.mx * x1, self.my * y1, self.mx * x2, self.my * y2)

    def wire(self, layer, x1, y1, x2, y2, width=None):
        self.d.wire(layer, self.mx * x1, self.my * y1, self.mx * x2, self.my * y2, width)

    def via(self, x, y, lower, upper, horizontal=True):
        self.d.via(self.mx * x, self.my * y, lower, upper, horizontal)

    def port(self, layer, name, x, y, size=None):
        self.d.port(layer, name, self.mx * x, self.my * y, size)


def place(top, child, mx, my, dx, dy):
    trans = {(1, 1): db.Trans.R0, (-1, 1): db.Trans.M90, (1, -1): db.Trans.M0, (-1, -1): db.Trans.R180}
    top.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(trans[(mx, my)], grid(dx), grid(dy))))


def draw(layout):
    slice_pins = rx_slice.draw(layout)
    slice_cell = layout.cell("rx_slice")
    box = slice_cell.dbbox()
    left, right, bottom, top = box.left, box.right, box.bottom, box.top
    and_tree.draw(layout)
    tree_cell = layout.cell("and_tree")
    tree_pins = and_tree.ports()
    tree_dy = TREE_TOP - tree_cell.dbbox().top
    d = Drawing("rx_macro", layout)

    # slice k's spot for a point of rx_slice: left half unmirrored below, its inner edge at -GAP;
    # inner(x) is the same point's x drawn through Half, the same for every slice
    def spot(k, x, y):
        sx, sy = SLICES[k]
        return sx * (right + GAP - x), sy * (top + EDGE - y)

    def inner(x):
        return x - right - GAP

    for k, (sx, sy) in SLICES.items():
        place(d, slice_cell, -sx, -sy, sx * (right + GAP), sy * (top + EDGE))
    place(d, tree_cell, 1, 1, 0, tree_dy)

    width = right - left
    outer_x = GAP + width + RING_GAP + RING
    outer_y = top + EDGE - bottom + RING_GAP + RING

    # plates, the shield and the pad routes
    d.box("met4", -SHIELD, -SHIELD, SHIELD, SHIELD)
    for k, (sx, sy) in SLICES.items():
        centre_x, centre_y = sx * PITCH / 2, sy * PITCH / 2
        d.square("met5", centre_x, centre_y, PLATE)
        d.port("met5", f"pad{k}", centre_x, centre_y, 4.0)
        _, land_x, land_y = slice_pins["pad"]
        h = Half(d, -sx, -sy)
        x, y = inner(land_x), -sy * spot(k, land_x, land_y)[1]
        plate_edge = -(PITCH / 2 + PLATE / 2)
        h.wire("met5", x, y, x, ROUTE_Y, ROUTE)
        h.wire("met5", x, ROUTE_Y, plate_edge + 0.5, ROUTE_Y, ROUTE)

    # rings round the edge, vssa's met4 cut where a slice's vdda comes up to met5
    for x1, y1, x2, y2 in ((-outer_x, -outer_y, outer_x, -outer_y + RING), (-outer_x, outer_y - RING, outer_x, outer_y),
                           (-outer_x, -outer_y, -outer_x + RING, outer_y), (outer_x - RING, -outer_y, outer_x, outer_y)):
        d.box("met5", x1, y1, x2, y2)
    d.box("met4", -outer_x, -outer_y, outer_x, -outer_y + RING)
    d.box("met4", -outer_x, outer_y - RING, outer_x, outer_y)
    notches = sorted(spot(k, *slice_pins["vdda_left"][1:])[1] for k in (0, 1))
    edges = [-outer_y + RING]
    for y in notches:
        edges += [y - NOTCH, y + NOTCH]
    edges.append(outer_y - RING)
    for mx in (-1, 1):
        h = Half(d, mx)
        for y1, y2 in zip(edges[::2], edges[1::2]):
            h.box("met4", -outer_x, y1, -outer_x + RING, y2)
    d.port("met4", "vssa", -outer_x + RING / 2, 0.0, 2.0)
    d.port("met5", "vdda", outer_x - RING / 2, 0.0, 2.0)

    # each slice's supplies: left pins into the ring, right pins into the channel strap
    for k, (sx, sy) in SLICES.items():
        h = Half(d, -sx)
        for side, tap_x in (("left", -outer_x + RING / 2), ("right", STRAP_TAP)):
            for net in ("vssa", "vdda"):
                layer, px, py = slice_pins[f"{net}_{side}"]
                x, y = inner(px), spot(k, px, py)[1]
                h.wire(layer, x, y, tap_x, y, 1.5)
                if net == "vdda":
                    h.via(tap_x, y, layer, "met5")
                elif layer != "met4":
                    h.via(tap_x, y, layer, "met4")

    # channel straps, vssa's met4 cut where a vdda tap comes through
    for mx in (-1, 1):
        for my in (-1, 1):
            h = Half(d, mx, my)
            taps = [abs(spot(k, *slice_pins["vdda_right"][1:])[1]) for k, (sx, sy) in SLICES.items()
                    if -sx == mx and sy == my]
            if my < 0:
                taps.append(-(tree_dy + TREE_VDDA_Y))
            end = outer_y - RING
            edges = [SHIELD]
            for y in sorted(taps):
                edges += [y - NOTCH, y + NOTCH]
            edges.append(end)
            for y1, y2 in zip(edges[::2], edges[1::2]):
                h.box("met4", STRAP[0], y1, STRAP[1], y2)
            h.box("met5", STRAP[0], SHIELD + 1.0, STRAP[1], end)

    # the tree's supplies into both straps
    for mx in (-1, 1):
        h = Half(d, mx)
        edge = -and_tree.HALF_WIDTH
        y = tree_dy + TREE_VSSA_Y
        h.wire("met3", edge + 0.5, y, STRAP_TAP, y, 0.6)
        h.via(STRAP_TAP, y, "met3", "met4")
        y = tree_dy + TREE_VDDA_Y
        h.wire("met1", edge + 0.3, y, STRAP_TAP, y, 0.46)
        h.via(STRAP_TAP, y, "met1", "met5")

    # signals of each slice
    for k, (sx, sy) in SLICES.items():
        h = Half(d, -sx)
        row = "bottom" if sy < 0 else "top"
        for net in ("up_b", "dn_b", "clk", "hit_dn", "pd", "preset", "fast"):
            layer, px, py = slice_pins[net]
            x, y = inner(px), spot(k, px, py)[1]
            if row == "top" and net in ("up_b", "dn_b", "clk"):
                target = 0.0 if net == "clk" else TREE_INPUT[(row, net)]
                h.wire("met3", x, y, target, y)
                h.via(target, y, "met2", "met3")
                if net != "clk":
                    h.wire("met2", target, y, target, DROP_Y)
                continue
            track = TRACKS[net]
            h.wire("met3", x, y, track, y)
            h.via(track, y, "met2", "met3", horizontal=False)
            if row == "bottom" and net in TURN_Y:
                turn = TURN_Y[net]
                h.wire("met2", track, y, track, turn)
                h.via(track, turn, "met2", "met3")
                target = 0.0 if net == "clk" else TREE_INPUT[(row, net)]
                h.wire("met3", track, turn, target, turn)
                if net != "clk":
                    h.wire("met3", target, turn, target, tree_pins[f"{net}{k}"][2] + tree_dy)
            elif net == "hit_dn":
                end = -outer_y if row == "bottom" else outer_y
                h.wire("met2", track, y, track, end - (1 if row == "top" else -1) * MIN_WIDTH["met2"] / 2)
                h.port("met2", f"hit_dn{k}", track, end - 0.15 * (1 if row == "top" else -1))
            elif row == "top" and net in STATIC:
                h.wire("met2", track, BUS_Y[net], track, y)

    # slice outputs to the outer edges
    for k, (sx, sy) in SLICES.items():
        h = Half(d, -sx)
        layer, px, py = slice_pins["hit_up"]
        x, y = inner(px), spot(k, px, py)[1]
        h.wire(layer, x, y, -outer_x + MIN_WIDTH["met3"] / 2, y)
        h.port(layer, f"hit_up{k}", -outer_x + 0.15, y)

    # clk_s: up the axis to the top slices, across under the shield to the bottom ones' tracks
    clk_s_y = tree_pins["clk_s"][2] + tree_dy
    top_clock = spot(1, *slice_pins["clk"][1:])[1]
    d.wire("met3", 0.0, clk_s_y, 0.0, DROP_Y)
    d.via(0.0, DROP_Y, "met2", "met3")
    d.wire("met2", 0.0, DROP_Y, 0.0, top_clock)
    d.via(0.0, TURN_Y["clk"], "met2", "met3")

    # drops from the top slices' decisions onto the tree's inputs
    for mx in (-1, 1):
        h = Half(d, mx)
        for net in ("up_b", "dn_b"):
            x = TREE_INPUT[("top", net)]
            h.via(x, DROP_Y, "met2", "met3")
            h.wire("met3", x, DROP_Y, x, clk_s_y)

    # static buses under the tree, the bottom slices' tracks down to them
    for net in STATIC:
        y = BUS_Y[net]
        track = TRACKS[net]
        d.wire("met3", track, y, -track, y)
        for mx in (-1, 1):
            h = Half(d, mx)
            h.via(track, y, "met2", "met3")
            _, px, py = slice_pins[net]
            h.wire("met2", track, spot(0, px, py)[1], track, y)

    # the tree's bottom ports straight down to the macro's bottom edge
    for net in ("clk", "pd", "up", "dn"):
        _, x, y = tree_pins[net]
        y += tree_dy
        d.via(x, y, "met2", "met3", horizontal=False)
        d.wire("met2", x, y, x, -outer_y + MIN_WIDTH["met2"] / 2)
        d.port("met2", net, x, -outer_y + 0.15)
    d.via(and_tree.PD_X, BUS_Y["pd"], "met2", "met3")
    for net, x in BOTTOM_PIN_X.items():
        d.via(x, BUS_Y[net], "met2", "met3")
        d.wire("met2", x, BUS_Y[net], x, -outer_y + MIN_WIDTH["met2"] / 2)
        d.port("met2", net, x, -outer_y + 0.15)


def main():
    command_line(__doc__, draw, (900, 1100))


if __name__ == "__main__":
    main()

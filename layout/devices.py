"""Drawing helpers for the slice core: shapes, contacts, MOS rows, taps and wells on the kit's layers."""
import argparse
import os

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16),
        "met5": (72, 16)}

# cut size, lower and upper enclosure (all sides), and the wider enclosure on one axis
CUTS = {
    "mcon": ("li", "met1", 0.17, 0.0, 0.03, 0.06),
    "via": ("met1", "met2", 0.15, 0.055, 0.055, 0.085),
    "via2": ("met2", "met3", 0.20, 0.04, 0.065, 0.085),
    "via3": ("met3", "met4", 0.20, 0.06, 0.065, 0.09),
    "via4": ("met4", "met5", 0.80, 0.19, 0.31, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6, "poly": 0.15}

LICON = 0.17
LICON_TO_GATE = 0.055
DIFF_ENCLOSES_LICON = 0.06
POLY_ENCLOSES_LICON = 0.08
IMPLANT_ENCLOSES_DIFF = 0.125
NWELL_ENCLOSES_DIFF = 0.18
ENDCAP = 0.13
GATE_BAR_GAP = 0.35


def grid(value):
    """Round to the 5 nm grid, in database units."""
    return int(round(value * 200.0)) * 5


class Drawing:
    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.index.update({"label_" + name: self.layout.layer(*spec) for name, spec in LABELS.items()})
        self.index.update({"pin_" + name: self.layout.layer(*spec) for name, spec in PINS.items()})

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(shape)
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, x1, y1, x2, y2, width=None):
        """A straight wire, horizontal or vertical, centred on its end points and covering them."""
        half = (width or MIN_WIDTH[layer]) / 2
        if abs(y1 - y2) < 1e-9:
            return self.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        if abs(x1 - x2) < 1e-9:
            return self.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        raise ValueError("wire: not straight")

    def path(self, layer, points, width=None):
        """Straight wires through a list of points, each leg horizontal or vertical."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wire(layer, x1, y1, x2, y2, width)

    def port(self, layer, name, x, y, size=None):
        """A port label and pin on metal at one spot, with the metal under it."""
        size = size or max(MIN_WIDTH[layer], 0.3)
        self.square(layer, x, y, size)
        self.square("pin_" + layer, x, y, size)
        for kind in ("label_" + layer, "pin_" + layer):
            self.cell.shapes(self.index[kind]).insert(db.Text(name, db.Trans(grid(x), grid(y))))

    def via(self, x, y, lower, upper, horizontal=True):
        """Cuts from one metal to another at one spot, with the enclosures and area each needs."""
        first, last = STACK.index(lower), STACK.index(upper)
        for level in range(first, last):
            cut = [name for name, spec in CUTS.items() if spec[0] == STACK[level]][0]
            below, above, size, enclose_below, enclose_above, enclose_wide = CUTS[cut]
            self.square(cut, x, y, size)
            for layer, enclose in ((below, enclose_below), (above, enclose_above)):
                wide = max(enclose, enclose_wide)
                half_x = max(size / 2 + (wide if horizontal else enclose), MIN_WIDTH[layer] / 2)
                half_y = max(size / 2 + (enclose if horizontal else wide), MIN_WIDTH[layer] / 2)
                short = 2 * (half_y if horizontal else half_x)
                long = max(2 * (half_x if horizontal else half_y), MIN_AREA[layer] / short)
                if horizontal:
                    half_x = grid(long / 2 + 0.0025) / 1000.0
                else:
                    half_y = grid(long / 2 + 0.0025) / 1000.0
                self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def cut_line(self, cut, lower, upper, x1, y1, x2, y2):
        """Cuts along the long axis of a box, with the layers above and below stretched over them."""
        size, space, wide = {"licon": (0.17, 0.19, 0.08), "mcon": (0.17, 0.19, 0.06)}[cut]
        horizontal = (x2 - x1) > (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        pitch = size + space
        count = max(1, int((length - size) / pitch + 1e-6) + 1)
        centre_x, centre_y = (x1 + x2) / 2, (y1 + y2) / 2
        first = -(count - 1) * pitch / 2
        for k in range(count):
            offset = first + k * pitch
            if horizontal:
                self.square(cut, centre_x + offset, centre_y, size)
            else:
                self.square(cut, centre_x, centre_y + offset, size)
        reach = (count - 1) * pitch / 2 + size / 2
        side = size / 2 + (0.03 if upper == "met1" else 0.0)
        if horizontal:
            self.box(upper, centre_x - reach - wide, centre_y - side, centre_x + reach + wide, centre_y + side)
        else:
            self.box(upper, centre_x - side, centre_y - reach - wide, centre_x + side, centre_y + reach + wide)

    def licon_column(self, x, y1, y2):
        """Diffusion contacts in one column between y1 and y2, with li over them."""
        self.cut_line("licon", "diff", "li", x - 0.085, y1, x + 0.085, max(y2, y1 + 0.17))

    def mcon_column(self, x, y1, y2):
        self.cut_line("mcon", "li", "met1", x - 0.085, y1, x + 0.085, max(y2, y1 + 0.17))

    def tap(self, kind, x1, y1, x2, y2):
        """A substrate (p) or well (n) tap strip with li and met1 along it; an n tap needs its nwell."""
        self.box("tap", x1, y1, x2, y2)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x1 - IMPLANT_ENCLOSES_DIFF, y1 - IMPLANT_ENCLOSES_DIFF,
                 x2 + IMPLANT_ENCLOSES_DIFF, y2 + IMPLANT_ENCLOSES_DIFF)
        horizontal = (x2 - x1) > (y2 - y1)
        if horizontal:
            inner = (x1 + 0.12, y1, x2 - 0.12, y2)
        else:
            inner = (x1, y1 + 0.12, x2, y2 - 0.12)
        self.cut_line("licon", "tap", "li", *inner)
        self.cut_line("mcon", "li", "met1", *inner)

    def poly_contact(self, x, y):
        """A poly contact with its npc, li over it and a met1 landing."""
        self.box("poly", x - LICON / 2 - POLY_ENCLOSES_LICON, y - LICON / 2 - 0.05,
                 x + LICON / 2 + POLY_ENCLOSES_LICON, y + LICON / 2 + 0.05)
        self.square("licon", x, y, LICON)
        self.square("npc", x, y, LICON + 0.2)
        self.box("li", x - LICON / 2 - 0.08, y - LICON / 2, x + LICON / 2 + 0.08, y + LICON / 2)


class Row:
    """One diffusion with vertical gate fingers, contacted on every source or drain strip.

    strips[k] names the net of the k-th strip from the left, gates[k] the net of the k-th finger,
    and sides[k] is "top" or "bottom": the end where that finger's poly leaves the diffusion.
    Every finger that leaves on one side is joined there by one poly bar with one contact, so a
    side carries one gate net. dummies adds unconnected poly lines at both ends on the field.
    """

    def __init__(self, drawing, kind, x, y, w, l, strips, gates, sides=None, dummies=0):
        assert len(strips) == len(gates) + 1
        self.drawing, self.kind, self.w, self.l = drawing, kind, w, l
        self.strips, self.gates = strips, gates
        self.sides = sides or ["top"] * len(gates)
        strip_width = LICON + 2 * LICON_TO_GATE
        self.pitch = l + strip_width
        self.x0, self.y0 = x, y

        # strip centres and finger centres
        self.strip_x = []
        position = x + DIFF_ENCLOSES_LICON + LICON / 2
        for k in range(len(strips)):
            self.strip_x.append(position)
            position += self.pitch
        self.finger_x = [(a + b) / 2 for a, b in zip(self.strip_x, self.strip_x[1:])]
        self.x1 = self.strip_x[-1] + LICON / 2 + DIFF_ENCLOSES_LICON
        self.y1 = y + w
        drawing.box("diff", x, y, self.x1, self.y1)
        implant = "nsdm" if kind == "n" else "psdm"
        drawing.box(implant, x - IMPLANT_ENCLOSES_DIFF, y - IMPLANT_ENCLOSES_DIFF,
                    self.x1 + IMPLANT_ENCLOSES_DIFF, self.y1 + IMPLANT_ENCLOSES_DIFF)

        # contacts on every strip, li and met1 along them
        for sx in self.strip_x:
            drawing.licon_column(sx, y + 0.06, self.y1 - 0.06)
            drawing.mcon_column(sx, y + 0.06, self.y1 - 0.06)

        # fingers and their bars
        self.bar_y = {"top": self.y1 + GATE_BAR_GAP + 0.25, "bottom": y - GATE_BAR_GAP - 0.25}
        self.gate_contact = {}
        for side in ("top", "bottom"):
            fingers = [k for k, s in enumerate(self.sides) if s == side]
            if not fingers:
                continue
            nets = {gates[k] for k in fingers}
            assert len(nets) == 1, f"one gate net a side, got {nets}"
            bar = self.bar_y[side]
            for k in fingers:
                fx = self.finger_x[k]
                drawing.box("poly", fx - l / 2, min(y - ENDCAP, bar), fx + l / 2, max(self.y1 + ENDCAP, bar))
            left = self.finger_x[fingers[0]] - l / 2
            right = self.finger_x[fingers[-1]] + l / 2
            drawing.box("poly", left, bar - 0.25, right, bar + 0.25)
            cx = (left + right) / 2
            drawing.poly_contact(cx, bar)
            self.gate_contact[side] = (cx, bar)
        for k, side in enumerate(self.sides):
            fx = self.finger_x[k]
            other = "bottom" if side == "top" else "top"
            if other == "bottom":
                drawing.box("poly", fx - l / 2, y - ENDCAP, fx + l / 2, self.y1)
            else:
                drawing.box("poly", fx - l / 2, y, fx + l / 2, self.y1 + ENDCAP)

        # dummy poly on the field
        self.dummy_x = []
        for k in range(dummies):
            step = k * (l + 0.28)
            for fx in (x - 0.075 - l / 2 - step, self.x1 + 0.075 + l / 2 + step):
                self.dummy_x.append(fx)
                drawing.box("poly", fx - l / 2, y - ENDCAP, fx + l / 2, self.y1 + ENDCAP)

    def strip(self, k):
        """Centre x and the met1 span of strip k."""
        return self.strip_x[k], self.y0, self.y1


def close_implants(drawing):
    """Fills implant gaps between neighbouring islands that are narrower than the implant spacing."""
    for name in ("nsdm", "psdm"):
        shapes = drawing.cell.shapes(drawing.index[name])
        region = db.Region(shapes).merged().sized(190).sized(-190)
        shapes.clear()
        shapes.insert(region)


def pocket(drawing, x1, y1, x2, y2):
    """An isolated p-well: deep n-well with an n-well ring over its edge and an n tap on the ring.

    The ring overlaps the deep n-well edge by 1.03 um inside and 0.4 um outside. Returns the
    inner corners of the ring, inside which the p-well lies, and the tap's centre line.
    """
    inside, outside, ring = 1.03, 0.4, 1.43
    drawing.box("dnwell", x1, y1, x2, y2)
    for box in ((x1 - outside, y1 - outside, x2 + outside, y1 + inside),
                (x1 - outside, y2 - inside, x2 + outside, y2 + outside),
                (x1 - outside, y1 - outside, x1 + inside, y2 + outside),
                (x2 - inside, y1 - outside, x2 + outside, y2 + outside)):
        drawing.box("nwell", *box)
    tap_y = y1 - outside + ring / 2
    drawing.tap("n", x1 - outside + 0.3, tap_y - 0.205, x2 + outside - 0.3, tap_y + 0.205)
    return (x1 + inside, y1 + inside, x2 - inside, y2 - inside), tap_y


# res_high_po bar: head length, marker, implant and contact sizes about the bar's centre
BAR_HEAD = 2.08
BAR_LAYERS = {"rpm": (86, 20), "resistor": (66, 13), "capm": (89, 44)}


def _extra(drawing, name):
    """Layers that only the ladder's passives use, created on first use."""
    if name not in drawing.index:
        drawing.index[name] = drawing.layout.layer(*BAR_LAYERS[name])


def bar(drawing, x, y, width=0.69, length=12.15):
    """A res_high_po bar centred at (x, y) with its body vertical; returns the met1 head centres.

    Each head carries one licon slot 2.0 um long from the body's end outward, li over the head,
    two mcon columns and met1.
    """
    for name in ("rpm", "resistor"):
        _extra(drawing, name)
    half = length / 2
    drawing.box("poly", x - width / 2, y - half - BAR_HEAD, x + width / 2, y + half + BAR_HEAD)
    drawing.box("resistor", x - width / 2, y - half, x + width / 2, y + half)
    drawing.box("rpm", x - 0.635, y - half - BAR_HEAD - 0.2, x + 0.635, y + half + BAR_HEAD + 0.2)
    drawing.box("psdm", x - 0.455, y - half - BAR_HEAD - 0.11, x + 0.455, y + half + BAR_HEAD + 0.11)
    drawing.box("npc", x - 0.44, y - half - BAR_HEAD - 0.095, x + 0.44, y + half + BAR_HEAD + 0.095)
    heads = []
    for sign in (-1, 1):
        inner, outer = y + sign * half, y + sign * (half + 2.0)
        drawing.box("licon", x - 0.095, inner, x + 0.095, outer)
        drawing.box("li", x - width / 2, inner - sign * 0.08, x + width / 2, y + sign * (half + BAR_HEAD))
        for column in (-0.18, 0.18):
            for k in range(6):
                drawing.square("mcon", x + column, inner + sign * (0.095 + k * 0.36), 0.17)
        drawing.box("met1", x - 0.295, inner - sign * 0.055, x + 0.295, inner + sign * 2.05)
        heads.append((x, (inner + outer) / 2))
    return heads[0], heads[1]


def mim(drawing, x1, y1, x2, y2, pitch=1.0):
    """A cap_mim_m3_1 top plate: capm over the met3 bottom plate, a via3 array and met4 over it.

    The bottom plate is left to the caller, which must enclose capm by 0.14 um or more.
    """
    _extra(drawing, "capm")
    drawing.box("capm", x1, y1, x2, y2)
    drawing.box("met4", x1, y1, x2, y2)
    margin = 0.5
    columns = int((x2 - x1 - 2 * margin - 0.2) / pitch) + 1
    rows = int((y2 - y1 - 2 * margin - 0.2) / pitch) + 1
    left = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    bottom = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            drawing.square("via3", left + i * pitch, bottom + j * pitch, 0.2)


def command_line(description, draw, size):
    """Draws a cell from the command line: `SCRIPT GDS [--png FILE]`, the picture size in pixels."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    if args.png:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(args.gds)
        view.max_hier()
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        view.zoom_fit()
        view.save_image(args.png, *size)

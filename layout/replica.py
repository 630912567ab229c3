"""Replica plates: met4 over clear field under a grounded met5 lid, so they track the met5 pad plate."""

LID_MARGIN = 3.0
TIE_GAP = 3.0
TIE_WIDTH = 2.0
TAB_WIDTH = 1.0
TAB_LENGTH = 2.0


def draw_replicas(drawing, x, y, width, height, gap):
    """Two plates side by side, ref_hi on the left, with the lid's vssa tie along the bottom.

    (x, y) is the lower left of the lid. Each plate's tab leaves its bottom edge towards the
    devices and ends in a via3 onto met3; returns the port spots of ref_hi, ref_lo and vssa on met3.
    """
    ports = {}
    tie_y = y + LID_MARGIN - TIE_GAP - TIE_WIDTH / 2
    plate_y = y + LID_MARGIN
    lid_right = x + 2 * LID_MARGIN + 2 * width + gap
    for k, net in enumerate(("ref_hi", "ref_lo")):
        left = x + LID_MARGIN + k * (width + gap)
        drawing.box("met4", left, plate_y, left + width, plate_y + height)

        # the tab crosses the tie's line through a gap in it
        tab_x = left + width / 2 + (width / 4 if net == "ref_hi" else -width / 4)
        bottom = tie_y - TIE_WIDTH / 2 - TAB_LENGTH
        drawing.wire("met4", tab_x, plate_y, tab_x, bottom, TAB_WIDTH)
        drawing.via(tab_x, bottom, "met3", "met4", horizontal=False)
        ports[net] = ("met3", tab_x, bottom)

    # lid and its tie to vssa
    lid_bottom = tie_y - TIE_WIDTH / 2 - 0.5
    drawing.box("met5", x, lid_bottom, lid_right, plate_y + height + LID_MARGIN)
    tabs = sorted(spot[1] for spot in ports.values())
    segments = [(x + 0.5, tabs[0] - TAB_WIDTH / 2 - 1.5), (tabs[0] + TAB_WIDTH / 2 + 1.5, tabs[1] - TAB_WIDTH / 2 - 1.5),
                (tabs[1] + TAB_WIDTH / 2 + 1.5, lid_right - 0.5)]
    for left, right in segments:
        drawing.box("met4", left, tie_y - TIE_WIDTH / 2, right, tie_y + TIE_WIDTH / 2)
        count = max(1, int((right - left - 1.0) / 1.6))
        for k in range(count):
            drawing.via(left + 0.8 + 0.4 + k * 1.6, tie_y, "met4", "met5")
    drawing.via(x + 1.3, tie_y, "met3", "met4")
    ports["vssa"] = ("met3", x + 1.3, tie_y)
    return ports

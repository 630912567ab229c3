"""Replica plates: met4 over clear field under a grounded met5 lid, so they track the met5 pad plate."""

LID_MARGIN = 3.0
TIE_WIDTH = 2.0
TAB_WIDTH = 0.6
TAB_CLEAR = 1.5


def draw_replicas(drawing, x, y, width, heights, gap, tabs, tab_end, column):
    """Two plates side by side under one lid, ref_hi on the left; (x, y) is the lid's lower left.

    heights gives each plate's height, so each can be trimmed to its own node. tabs gives the x of each plate's met4 tab, which leaves the plate's bottom edge and runs down
    to tab_end, where it lands on met2. column is the x of the pad's met4 column, which passes up
    between the plates. The lid's vssa tie runs along the bottom on met4 with a gap for each tab
    and for the column. Returns the tie's spots for vssa on met4 at its left and right ends, and
    the lid's top edge.
    """
    tie_y = y + TIE_WIDTH / 2 + 0.5
    plate_y = tie_y + TIE_WIDTH / 2 + LID_MARGIN
    right = x + 2 * LID_MARGIN + 2 * width + gap
    height = max(heights)
    for k, (tab_x, plate) in enumerate(zip(tabs, heights)):
        left = x + LID_MARGIN + k * (width + gap)
        assert left + 1.0 < tab_x < left + width - 1.0
        drawing.box("met4", left, plate_y, left + width, plate_y + plate)
        drawing.wire("met4", tab_x, plate_y, tab_x, tab_end, TAB_WIDTH)
        drawing.via(tab_x, tab_end, "met2", "met4", horizontal=False)

    # lid and its tie
    drawing.box("met5", x, y, right, plate_y + height + LID_MARGIN)
    edges = [x + 0.5]
    for tab_x in sorted(tabs + (column,)):
        edges += [tab_x - TAB_CLEAR, tab_x + TAB_CLEAR]
    edges.append(right - 0.5)
    for left, end in zip(edges[::2], edges[1::2]):
        drawing.box("met4", left, tie_y - TIE_WIDTH / 2, end, tie_y + TIE_WIDTH / 2)
        for k in range(max(1, int((end - left - 0.8) / 1.6))):
            drawing.via(left + 0.8 + k * 1.6, tie_y, "met4", "met5")
    return {"vssa": ("met4", x + 1.3, tie_y), "tie_left": ("met4", edges[0], tie_y),
            "tie_right": ("met4", edges[-1], tie_y), "top": plate_y + height + LID_MARGIN}

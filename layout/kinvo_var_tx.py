from kinvo_core import cut_array, label, mirrored, mos, new_cell, rect, ring, via1_column

VAR_TX_W, VAR_TX_L, VAR_TX_NF = 1260, 0.5, 504
VAR_TX_ROWS = 12

# rows start this far from the axis, which leaves the tank buses a wide channel
VAR_TX_AXIS = 34.0

# Magic's resistance extraction takes a two-dimensional array of minimum-pitch cuts for far
# fewer conductors than a single row of them, so cuts go in rows at least ROW_GAP apart.
ROW_GAP = 0.25
BAR = 0.33 + 0.17 + ROW_GAP
TAP = 0.4 + 0.17 + ROW_GAP

# a bar's poly contacts keep 0.24 um from the p+ of the tap beside it
TAP_SPACE = 0.16

# source and drain sheets stop this far inside the diffusion, clear of the gate strips
SHEET = 0.2


def cut_rows(cell, name, size, space, x1, y1, x2, y2, gap=ROW_GAP):
    """Rows of cuts at the minimum pitch along x, at least gap apart, centred in the box."""
    pitch = size + max(space, gap)
    count = int((y2 - y1 - size) / pitch + 1e-6) + 1
    start = (y1 + y2 - (count - 1) * pitch - size) / 2
    for row in range(count):
        y = start + row * pitch
        cut_array(cell, name, size, space, x1, y, x2, y + size)


def bar(cell, x1, x2, y, end):
    """A gate bar from y up with two rows of contacts, strapped on met1 to met3 as far as end."""
    rect(cell, "poly", x1, y, x2, y + BAR)
    rect(cell, "npc", x1 - 0.1, y - 0.02, x2 + 0.1, y + BAR + 0.02)
    rect(cell, "li", x1, y + 0.08, x2, y + BAR - 0.08)
    cut_rows(cell, "licon", 0.17, 0.17, x1 + 0.08, y + 0.08, x2 - 0.08, y + BAR - 0.08)
    cut_rows(cell, "mcon", 0.17, 0.19, x1 + 0.06, y + 0.08, x2 - 0.06, y + BAR - 0.08)
    rect(cell, "m1", x1 - 0.13, y + 0.05, x2 + 0.13, y + BAR - 0.05)
    rect(cell, "m2", x1 - 0.13, y + 0.05, end, y + BAR - 0.05)
    cut_rows(cell, "via1", 0.15, 0.17, x1 - 0.045, y + 0.115, end - 0.085, y + BAR - 0.115)
    rect(cell, "m3", x1 - 0.13, y - 0.025, end, y + BAR + 0.025)
    cut_rows(cell, "via2", 0.2, 0.2, x1 - 0.045, y + 0.09, end - 0.085, y + BAR - 0.09)
    cut_rows(cell, "via3", 0.2, 0.2, x1 - 0.04, y + 0.065, end - 0.09, y + BAR - 0.065)


def tap_row(cell, x1, x2, y):
    rect(cell, "tap", x1, y, x2, y + TAP)
    rect(cell, "psdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + TAP + 0.125)
    rect(cell, "li", x1, y, x2, y + TAP)
    rect(cell, "m1", x1, y, x2, y + TAP)
    cut_rows(cell, "licon", 0.17, 0.17, x1 + 0.15, y + 0.115, x2 - 0.15, y + TAP - 0.115)
    cut_rows(cell, "mcon", 0.17, 0.19, x1 + 0.1, y + 0.115, x2 - 0.1, y + TAP - 0.115)


def var_tx_half():
    cell = new_cell("kinvo_var_tx_half")
    per_row = VAR_TX_NF // VAR_TX_ROWS
    finger = VAR_TX_W / VAR_TX_NF
    x0 = -VAR_TX_AXIS - per_row * (VAR_TX_L + 0.36)
    x1 = -VAR_TX_AXIS
    inner = x1 - 0.3
    step = finger + 2 * (0.16 + BAR + TAP_SPACE) + TAP
    first = 0.7 + TAP + TAP_SPACE + BAR + 0.16
    row_y = [first + index * step for index in range(VAR_TX_ROWS)]

    # Every row has a gate bar of its own at each end of its fingers, and a substrate tap beyond
    # each bar, shared with the next row. The body current that crosses from one half to the
    # other thus finds a tap beside every finger.
    taps = [first - 0.16 - BAR - TAP_SPACE - TAP]
    for y0 in row_y:
        y1 = y0 + finger
        xs, _ = mos(cell, x0, y0, finger * per_row, VAR_TX_L, per_row, strap=BAR - 0.1)
        bar(cell, x0, x1, y0 - 0.16 - BAR, inner)
        bar(cell, x0, x1, y1 + 0.16, inner)
        taps.append(y1 + 0.16 + BAR + TAP_SPACE)
        for x in xs:
            via1_column(cell, x, y0 + SHEET, y1 - SHEET)
        for x in xs[:-1]:
            rect(cell, "poly", x + 0.18, y0 - 0.16, x + 0.18 + VAR_TX_L, y0)

        # sources and drains on met2 and met3 straight across the axis to the other half
        rect(cell, "m2", x0 - 0.2, y0 + SHEET, 0, y1 - SHEET)
        rect(cell, "m3", x0 - 0.2, y0 + SHEET, 0, y1 - SHEET)
        cut_rows(cell, "via2", 0.2, 0.2, x0 - 0.115, y0 + SHEET + 0.085, x1 + 0.25, y1 - SHEET - 0.085)

    # taps, and the gate straps either side of each into one met4 strip over it
    for y in taps:
        tap_row(cell, x0 - 0.8, x1 + 0.8, y)
        low, high = y - TAP_SPACE - BAR - 0.025, y + TAP + TAP_SPACE + BAR + 0.025
        rect(cell, "m4", x0 - 0.13, low, inner, high)
        cut_rows(cell, "via4", 0.8, 0.8, x0 + 0.06, low + 0.19, inner - 0.19, high - 0.19)

    # guard ring, and met1 across the axis to the other half's taps
    ring_box = (x0 - 1.2, taps[0] - 0.7, x1 + 1.2, taps[-1] + TAP + 0.7)
    ring(cell, *ring_box)
    rect(cell, "psdm", ring_box[0], ring_box[1], ring_box[2], taps[0])
    rect(cell, "psdm", ring_box[0], taps[-1] + TAP, ring_box[2], ring_box[3])
    rect(cell, "m1", ring_box[2], ring_box[1], 0, ring_box[3])

    # gate plane, out to the port at its top
    plane = (ring_box[0], ring_box[1] - 1.0, x1 + 0.4, ring_box[3] + 1.0)
    rect(cell, "m5", *plane)

    # The whole differential current crosses the channel between the halves, so all rows' sheets
    # merge there into one met2 and met3 block, which also reaches the tuning input below the ring.
    sheets = (row_y[0] + SHEET, row_y[-1] + finger - SHEET)
    rect(cell, "m2", x1 + 0.55, sheets[0], 0, sheets[1])
    rect(cell, "m3", x1 + 0.55, sheets[0], 0, sheets[1])
    cut_rows(cell, "via2", 0.2, 0.2, x1 + 0.64, sheets[0] + 0.085, -0.2, sheets[1] - 0.085)
    vtune = ring_box[1] - 1.4
    rect(cell, "m3", -1.0, vtune - 0.2, 0, sheets[0] + 1.0)
    return cell, {"ring": ring_box, "plane": plane, "vtune": vtune, "inner": inner}


def kinvo_var_tx():
    half, info = var_tx_half()
    cell = new_cell("kinvo_var_tx")
    mirrored(cell, half)
    plane = info["plane"]
    port = (plane[0] + plane[2]) / 2
    label(cell, "m5", "VARP", port, plane[3] - 1.0)
    label(cell, "m5", "VARN", -port, plane[3] - 1.0)
    label(cell, "m3", "VTUNE", 0, info["vtune"])
    label(cell, "m1", "VSSA", 0, info["ring"][1] + 0.2)
    return cell, info

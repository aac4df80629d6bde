from kinvo_core import cut_array, label, mirrored, new_cell, rect, ring, stack, via1_column

# spice/kinvo_var_tx.sp: 370 fingers of 2.5 um a side, L = 0.8 um for the C-V ratio beside the wiring
VAR_TX_W, VAR_TX_L, VAR_TX_NF = 925, 0.8, 370
PITCH = VAR_TX_L + 0.36
FINGER = 2.5

# Rows of at most 27 um; with a tap beside every row each finger is well within LU.2's 15 um.
# Rows of 31 um gave shorter tank leads across the varactor but more path resistance
# (doc/design_notes.rst, Tank Q of the drawn variant).
ROW_MAX = int(27.0 / PITCH)
VAR_TX_ROWS = -(-VAR_TX_NF // ROW_MAX)

# Every row has a poly bar with two rows of contacts at each end of its fingers, and a substrate
# tap row beyond each bar, shared with the next row. The gate current of a finger thus finds a bar
# at either end, and the body current that crosses from one half to the other a tap beside every
# finger (doc/design_notes.rst, Varactor path resistance).
BAR = 0.75
BAR_SPACE = 0.16
TAP = 0.82
TAP_SPACE = 0.3
ROW = 2 * BAR + 2 * BAR_SPACE + FINGER + 2 * TAP_SPACE + TAP

# rows start this far from the axis, which leaves the tank leads on met5 a wide channel
VAR_TX_AXIS = 34.0

# source and drain sheets stop this far inside the diffusion, clear of the gate straps' risers
SHEET = 0.3

# Magic's resistance extraction takes a two-dimensional array of minimum-pitch cuts for far
# fewer conductors than a single row of them, so cuts go in rows at least ROW_GAP apart.
ROW_GAP = 0.25

# risers from each gate strap up to its met4 strip, this far apart; 1.25 and 5 um gave more path
# resistance on Magic's extraction (doc/design_notes.rst, Varactor path resistance)
RISER = 3.75


def cut_rows(cell, name, size, space, x1, y1, x2, y2, gap=ROW_GAP):
    """Rows of cuts at the minimum pitch along x, at least gap apart, centred in the box."""
    pitch = size + max(space, gap)
    count = int((y2 - y1 - size) / pitch + 1e-6) + 1
    start = (y1 + y2 - (count - 1) * pitch - size) / 2
    for row in range(count):
        y = start + row * pitch
        cut_array(cell, name, size, space, x1, y, x2, y + size)


def bar(cell, x1, x2, y):
    """A poly bar from y up with two rows of contacts under its met1 strap; returns the strap."""
    rect(cell, "poly", x1, y, x2, y + BAR)
    rect(cell, "npc", x1 - 0.1, y - 0.02, x2 + 0.1, y + BAR + 0.02)
    rect(cell, "li", x1, y + 0.08, x2, y + BAR - 0.08)
    cut_rows(cell, "licon", 0.17, 0.17, x1 + 0.08, y + 0.08, x2 - 0.08, y + BAR - 0.08)
    cut_rows(cell, "mcon", 0.17, 0.19, x1 + 0.06, y + 0.08, x2 - 0.06, y + BAR - 0.08)
    strap = (x1 - 0.13, y + 0.05, x2 + 0.13, y + BAR - 0.05)
    rect(cell, "m1", *strap)
    return strap


def fingers(cell, start, y0, count):
    """A row of count fingers from start, diffusion from y0 up, every gate reaching the bars below
    and above; sources and drains on met2 and met3 sheets out to the axis."""
    y1 = y0 + FINGER
    xs = [start + index * PITCH for index in range(count + 1)]
    rect(cell, "diff", start - 0.18, y0, xs[-1] + 0.18, y1)
    rect(cell, "nsdm", start - 0.305, y0 - 0.125, xs[-1] + 0.305, y1 + 0.125)
    for x in xs:
        cut_array(cell, "licon", 0.17, 0.17, x - 0.085, y0 + 0.08, x + 0.085, y1 - 0.08)
        rect(cell, "li", x - 0.085, y0, x + 0.085, y1)
        cut_array(cell, "mcon", 0.17, 0.19, x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1)
        rect(cell, "m1", x - 0.13, y0 + 0.04, x + 0.13, y1 - 0.04)
        via1_column(cell, x, y0 + SHEET, y1 - SHEET)
    for x in xs[:-1]:
        rect(cell, "poly", x + 0.18, y0 - BAR_SPACE, x + 0.18 + VAR_TX_L, y1 + BAR_SPACE)
    rect(cell, "m2", start - 0.15, y0 + SHEET, 0, y1 - SHEET)
    rect(cell, "m3", start - 0.15, y0 + SHEET, 0, y1 - SHEET)
    cut_rows(cell, "via2", 0.2, 0.2, start - 0.065, y0 + SHEET + 0.085, xs[-1] + 0.25, y1 - SHEET - 0.085)


def tap_row(cell, x1, x2, y):
    rect(cell, "tap", x1, y, x2, y + TAP)
    rect(cell, "psdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + TAP + 0.125)
    rect(cell, "li", x1, y, x2, y + TAP)
    rect(cell, "m1", x1, y, x2, y + TAP)
    cut_rows(cell, "licon", 0.17, 0.17, x1 + 0.15, y + 0.115, x2 - 0.15, y + TAP - 0.115)
    cut_rows(cell, "mcon", 0.17, 0.19, x1 + 0.1, y + 0.115, x2 - 0.1, y + TAP - 0.115)


def var_tx_half():
    """The left half. The gate reaches the port through met1 straps on the bars, short risers,
    met4 strips over the bars only and a met5 plane, so no gate metal runs beside the source and
    drain sheets; the sheets carry the differential current on met2 and met3 to the axis, and
    the taps on met1 carry the body's."""
    cell = new_cell("kinvo_var_tx_half")
    counts = [VAR_TX_NF // VAR_TX_ROWS + (index < VAR_TX_NF % VAR_TX_ROWS) for index in range(VAR_TX_ROWS)]
    assert FINGER * sum(counts) == VAR_TX_W
    x1 = -VAR_TX_AXIS
    x0 = x1 - max(counts) * PITCH
    inner = x1 + 0.4

    # rows ending at the channel, each between its two bars, taps between rows
    straps = []
    taps = []
    rows = []
    for index, count in enumerate(counts):
        start = x1 - count * PITCH
        y0 = 2.0 + index * ROW + BAR + BAR_SPACE
        straps.append(bar(cell, start, x1, y0 - BAR_SPACE - BAR))
        fingers(cell, start, y0, count)
        straps.append(bar(cell, start, x1, y0 + FINGER + BAR_SPACE))
        rows.append(y0)
        if index < VAR_TX_ROWS - 1:
            taps.append(y0 + FINGER + BAR_SPACE + BAR + TAP_SPACE)

    # ring, tap rows, and met1 across the channel to the other half's taps
    ring_box = (x0 - 1.2, straps[0][1] - 1.0, x1 + 1.2, straps[-1][3] + 1.0)
    ring(cell, *ring_box)
    for y in taps:
        tap_row(cell, x0 - 0.8, x1 + 0.8, y)
    rect(cell, "m1", ring_box[2], ring_box[1], 0, ring_box[3])

    # risers up to a met4 strip over each strap, and the met5 plane over the half out to the port
    plane = (ring_box[0] - 1.6, ring_box[1] - 0.9, inner, ring_box[3] + 1.0)
    for strap in straps:
        middle = (strap[1] + strap[3]) / 2
        for index in range(int((strap[2] - strap[0] - 1.0) / RISER) + 1):
            x = strap[2] - 0.5 - index * RISER
            stack(cell, x - 0.4, strap[1], x + 0.4, strap[3], "m1", "m4")
        rect(cell, "m4", plane[0], middle - 0.6, inner, middle + 0.6)
        cut_array(cell, "via4", 0.8, 0.8, plane[0] + 0.31, middle - 0.4, inner - 0.31, middle + 0.4)
    rect(cell, "m5", *plane)

    # all rows' sheets merge in the channel into one met2 and met3 block, which also reaches the
    # tuning input below the ring
    first, last = rows[0] + SHEET, rows[-1] + FINGER - SHEET
    rect(cell, "m2", x1 + 0.55, first, 0, last)
    rect(cell, "m3", x1 + 0.55, first, 0, last)
    cut_rows(cell, "via2", 0.2, 0.2, x1 + 0.64, first + 0.085, -0.2, last - 0.085)
    vtune = ring_box[1] - 1.4
    rect(cell, "m3", -1.0, vtune - 0.2, 0, first + 1.0)
    return cell, {"ring": ring_box, "plane": plane, "vtune": vtune, "lead": inner}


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

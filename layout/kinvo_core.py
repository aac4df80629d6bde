import os

import klayout.db as db

# device sizes, um

VAR_W, VAR_L, VAR_NF = 420, 0.5, 168
VAR_CC = 30
VAR_RES_W, VAR_RES_L = 0.69, 8

BANK_FIXED = 14.45
BANK_UNIT = 11.43
BANK_FINGER = 10.0
BANK_HEADER_W, BANK_HEADER_L, BANK_HEADER_NF = 20, 0.35, 5
BANK_RES_W = 0.35
BANK_DIVIDER_L = 20
BANK_PLATE_L = 30
BANK_PLATE_SEGMENTS = (4, 2, 1)

# bank rows: units from BANK_INNER outwards, BANK_GAP apart; the tank planes stop BANK_PLANE from
# the axis; vssa spines at BANK_SPINE
BANK_INNER = 13.6
BANK_GAP = 1.6
BANK_PLANE = 2.0
BANK_SPINE = 46.5

# transistors (w, l, nf), resistors (w, l)
TAIL_SWITCH = (200, 0.5, 20)
TAIL_RCAS = (1.41, 1.5)
TAIL_CASIN = (10, 0.15, 1)
TAIL_MIRIN = (14, 0.25, 1)
TAIL_CASOUT = (720, 0.15, 72)
TAIL_MIROUT = (1008, 0.25, 72)
TAIL_RTAIL = (0.35, 6)
TAIL_PMOS = (80, 1, 20)
TAIL_PREPLICA = (160, 1, 40)
TAIL_REPLICA = (3.333, 0.15, 2)
TAIL_RREP = (1.41, 5.36)
TAIL_PDET = (8, 1, 2)
TAIL_NDET = (2, 1, 1)
TAIL_CLAMP = (1, 0.15, 1)

PAIR_W, PAIR_L, PAIR_NF = 120, 0.15, 36
PAIR_CC = 15
PAIR_RES_W, PAIR_RES_L = 0.35, 4.7
PAIR_CTAIL = 42
PAIR_REACH = 12.5

# tank buses, met5, either side of the axis
TANK_X, TANK_W = 7.0, 6.0

GDS = "build/layout/kinvo_core.gds"
CELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

layout = db.Layout()
layout.dbu = 0.001

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "via4": (71, 44), "m5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
label_layer = {name: layout.layer(*pair) for name, pair in LABELS.items()}

METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
# cut, size, space, enclosure below, enclosure above
CUTS = [("mcon", 0.17, 0.19, 0.0, 0.06), ("via1", 0.15, 0.17, 0.085, 0.085), ("via2", 0.2, 0.2, 0.085, 0.065),
        ("via3", 0.2, 0.2, 0.09, 0.065), ("via4", 0.8, 0.8, 0.19, 0.31)]


def grid(value):
    return round(value / 0.005) * 5


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def label(cell, metal, text, x, y):
    cell.shapes(label_layer[metal]).insert(db.Text(text, db.Trans(grid(x), grid(y))))


def cut_array(cell, name, size, space, x1, y1, x2, y2):
    """Cuts centred in the box; none if it is too small."""
    pitch = size + space
    nx, ny = int((x2 - x1 - size) / pitch + 1e-6) + 1, int((y2 - y1 - size) / pitch + 1e-6) + 1
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        return 0
    sx = (x1 + x2 - (nx - 1) * pitch - size) / 2
    sy = (y1 + y2 - (ny - 1) * pitch - size) / 2
    sx, sy = grid(sx) / 1000, grid(sy) / 1000
    for i in range(nx):
        for j in range(ny):
            rect(cell, name, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
    return nx * ny


def stack(cell, x1, y1, x2, y2, low, high, space=None):
    """Metals from low to high over the box, with the cuts between."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    for index in range(METALS.index(low), METALS.index(high) + 1):
        rect(cell, METALS[index], x1, y1, x2, y2)
    for index in range(METALS.index(low), METALS.index(high)):
        name, size, gap, below, above = CUTS[index]
        enclosure = max(below, above)
        cut_array(cell, name, size, space or gap, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)


def mos(cell, x0, y0, w, l, nf, kind="n", strap=0.23, split=None, dummy=None, ends=(-1, 1)):
    """Fingers along x from x0, diffusion from y0 up, gates joined by a poly bar above.

    With split = (low band, high band), sources keep met1 only under the low band and
    drains only under the high one, which leaves li to carry the rest of each finger.
    With dummy = y, a dummy gate closes each end of the diffusion named in ends (-1 left,
    1 right), its poly tied down on li to a substrate tap whose top edge is at y, and its
    outer strip on the source band.
    Returns the x of every source and drain strip (even: source), and the gate strap box on met1.
    """
    finger = w / nf
    contact = 0.36
    pitch = l + contact
    xs = [x0 + i * pitch for i in range(nf + 1)]
    y1 = y0 + finger
    outer = [x0 - pitch if end < 0 else xs[-1] + pitch for end in ends] if dummy is not None else []
    rect(cell, "diff", min([x0] + outer) - contact / 2, y0, max(xs + outer) + contact / 2, y1)

    # dummy gates
    for x in outer:
        gx = min(x, x0) + contact / 2 if x < x0 else xs[-1] + contact / 2
        rect(cell, "poly", gx, dummy + 0.16, gx + l, y1 + 0.13)
        pad = (gx + l / 2 - 0.165, dummy + 0.16, gx + l / 2 + 0.165, dummy + 0.49)
        rect(cell, "poly", *pad)
        rect(cell, "npc", pad[0] - 0.1, pad[1] - 0.1, pad[2] + 0.1, pad[3] + 0.1)
        cut_array(cell, "licon", 0.17, 0.17, pad[0] + 0.08, pad[1] + 0.08, pad[2] - 0.08, pad[3] - 0.08)
        rect(cell, "li", gx + l / 2 - 0.085, dummy - 0.1, gx + l / 2 + 0.085, pad[3])
    if dummy is not None and not split:
        for x in outer:
            cut_array(cell, "licon", 0.17, 0.17, x - 0.085, y0 + 0.08, x + 0.085, y1 - 0.08)
            rect(cell, "li", x - 0.085, y0, x + 0.085, y1)
            cut_array(cell, "mcon", 0.17, 0.19, x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1)
            rect(cell, "m1", x - 0.13, y0 + 0.04, x + 0.13, y1 - 0.04)
    if dummy is not None and split:
        for x in outer:
            cut_array(cell, "licon", 0.17, 0.17, x - 0.085, y0 + 0.08, x + 0.085, y1 - 0.08)
            rect(cell, "li", x - 0.085, y0, x + 0.085, y1)
            low, high = max(y0 + 0.04, split[0][0] - 0.1), min(y1 - 0.04, split[0][1] + 0.1)
            cut_array(cell, "mcon", 0.17, 0.19, x - 0.085, low + 0.06, x + 0.085, high - 0.06)
            rect(cell, "m1", x - 0.13, low, x + 0.13, high)
            via1_column(cell, x, *split[0])

    # source and drain strips
    for index, x in enumerate(xs):
        cut_array(cell, "licon", 0.17, 0.17, x - 0.085, y0 + 0.08, x + 0.085, y1 - 0.08)
        rect(cell, "li", x - 0.085, y0, x + 0.085, y1)
        low, high = y0 + 0.04, y1 - 0.04
        if split:
            band = split[index % 2]
            low, high = max(low, band[0] - 0.1), min(high, band[1] + 0.1)
        cut_array(cell, "mcon", 0.17, 0.19, x - 0.085, low + 0.06, x + 0.085, high - 0.06)
        rect(cell, "m1", x - 0.13, low, x + 0.13, high)

    # gates and bar
    bar = y1 + 0.16
    for x in xs[:-1]:
        rect(cell, "poly", x + contact / 2, y0 - 0.13, x + contact / 2 + l, bar)
    # with dummies the bar stops at the outer gates, clear of the dummy poly
    left = x0 + contact / 2 if dummy is not None and -1 in ends else x0
    right = xs[-1] - contact / 2 if dummy is not None and 1 in ends else xs[-1]
    if right - left < 0.33:
        # a single gate between two dummies still needs a bar wide enough for its contact
        middle = (left + right) / 2
        left, right = middle - 0.165, middle + 0.165
    rect(cell, "poly", left, bar, right, bar + 0.33)
    cut_array(cell, "licon", 0.17, 0.17, left + 0.08, bar + 0.08, right - 0.08, bar + 0.25)
    rect(cell, "npc", left - 0.1, bar - 0.02, right + 0.1, bar + 0.35)
    rect(cell, "li", left, bar + 0.08, right, bar + 0.25)
    cut_array(cell, "mcon", 0.17, 0.19, left + 0.06, bar + 0.08, right - 0.06, bar + 0.25)
    gate = (left - 0.13, bar + 0.05, right + 0.13, bar + 0.05 + strap)
    rect(cell, "m1", *gate)

    # implants
    implant = "psdm" if kind == "p" else "nsdm"
    first, last = min([x0] + outer), max(xs + outer)
    rect(cell, implant, first - contact / 2 - 0.125, y0 - 0.125, last + contact / 2 + 0.125, y1 + 0.125)
    if kind == "nlvt":
        rect(cell, "lvtn", first - contact / 2 - 0.18, y0 - 0.18, last + contact / 2 + 0.18, y1 + 0.18)
    return xs, gate


def ring(cell, x1, y1, x2, y2, kind="p", width=0.4):
    """Tap ring inside the box, contacted up to met1; an n ring also draws its nwell."""
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    for index, (a, b, c, d) in enumerate(sides):
        rect(cell, "tap", a, b, c, d)
        rect(cell, "li", a, b, c, d)
        rect(cell, "m1", a, b, c, d)
        if index < 2:
            cut_array(cell, "licon", 0.17, 0.17, a + 0.15, b + 0.1, c - 0.15, d - 0.1)
            cut_array(cell, "mcon", 0.17, 0.19, a + 0.1, b + 0.1, c - 0.1, d - 0.1)
        else:
            cut_array(cell, "licon", 0.17, 0.17, a + 0.1, b + 0.2, c - 0.1, d - 0.2)
            cut_array(cell, "mcon", 0.17, 0.19, a + 0.1, b + 0.2, c - 0.1, d - 0.2)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + width + 0.125)
    rect(cell, implant, x1 - 0.125, y2 - width - 0.125, x2 + 0.125, y2 + 0.125)
    rect(cell, implant, x1 - 0.125, y1 - 0.125, x1 + width + 0.125, y2 + 0.125)
    rect(cell, implant, x2 - width - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        rect(cell, "nwell", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def comb(x, w):
    """Left edges of the 0.4 um met4 strips of a MIM top plate of width w at x."""
    count = max(2, int((w - 0.6) / 3.0) + 1)
    step = (w - 1.0) / (count - 1)
    return [x + 0.3 + index * step for index in range(count)]


def mim(cell, x, y, w, l, plate=0.5, clear=0.4):
    """A cap_mim_m3_1 with its lower left capm corner at (x, y); the met3 bottom plate
    is left for the caller to extend, the top plate is reached at its upper edge. The
    via3 columns stop clear below the top edge."""
    rect(cell, "capm", x, y, x + w, y + l)
    rect(cell, "m3", x - plate, y - plate, x + w + plate, y + l + plate)

    # Magic counts met4 over met3 inside the capm as wiring, so the top plate is a comb.
    for strip in comb(x, w):
        rect(cell, "m4", strip, y + 0.3, strip + 0.4, y + l - 0.3)
        cut_array(cell, "via3", 0.2, 0.8, strip + 0.1, y + 0.4, strip + 0.3, y + l - clear)
    rect(cell, "m4", x + 0.3, y + l - 1.1, x + w - 0.3, y + l - 0.3)


def resistor(cell, x, y, w, l):
    """A vertical res_high_po, body from y to y + l, centred on x; returns the met1 end boxes."""
    slot = 2.0
    rect(cell, "poly", x - w / 2, y - slot - 0.08, x + w / 2, y + l + slot + 0.08)
    rect(cell, "polyres", x - w / 2, y, x + w / 2, y + l)
    rect(cell, "psdm", x - w / 2 - 0.11, y - slot - 0.19, x + w / 2 + 0.11, y + l + slot + 0.19)
    rect(cell, "npc", x - w / 2 - 0.095, y - slot - 0.175, x + w / 2 + 0.095, y + l + slot + 0.175)
    half = max(w / 2 + 0.29, 0.635)
    rect(cell, "rpm", x - half, y - slot - 0.28, x + half, y + l + slot + 0.28)
    slots = [x] if w < 1 else [x - w / 2 + 0.35, x + w / 2 - 0.35]
    ends = []
    for bottom, top in ((y - slot, y), (y + l, y + l + slot)):
        for sx in slots:
            rect(cell, "licon", sx - 0.095, bottom, sx + 0.095, top)
        rect(cell, "li", x - w / 2, bottom - 0.08, x + w / 2, top + 0.08)
        cut_array(cell, "mcon", 0.17, 0.19, x - w / 2 + 0.005, bottom + 0.03, x + w / 2 - 0.005, top - 0.03)
        box = (x - w / 2 + 0.05, bottom - 0.03, x + w / 2 - 0.05, top + 0.03)
        rect(cell, "m1", *box)
        ends.append(box)
    return ends


PAD = {"li": 0.33, "m1": 0.32, "m2": 0.37, "m3": 0.5, "m4": 0.5, "m5": 1.42}


def via(cell, x, y, low, high):
    """One cut per level at a point, with the smallest legal pads."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for index, metal in enumerate(levels):
        size = PAD[metal]
        if metal == "m4" and "m5" in levels:
            size = 1.18
        rect(cell, metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if index + 1 < len(levels):
            name, cut = CUTS[METALS.index(metal)][:2]
            rect(cell, name, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)


def hwire(cell, metal, x1, x2, y, width):
    rect(cell, metal, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, metal, x, y1, y2, width):
    rect(cell, metal, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via1_column(cell, x, y1, y2):
    cut_array(cell, "via1", 0.15, 0.17, x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085)


def tank_bus(cell, y1, y2, sides=(-1,)):
    for side in sides:
        rect(cell, "m5", side * (TANK_X - TANK_W / 2), y1, side * (TANK_X + TANK_W / 2), y2)


def tank_drop(cell, y1, y2, low="m3", side=-1):
    """A via stack from the tank bus down to low, under the bus."""
    stack(cell, side * (TANK_X - TANK_W / 2 + 0.5), y1, side * (TANK_X + TANK_W / 2 - 0.5), y2, low, "m5")


def new_cell(name):
    if layout.has_cell(name):
        layout.delete_cell(layout.cell(name).cell_index())
    return layout.create_cell(name)


def mirrored(top, half):
    top.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, 0, 0)))


# varactor

def var_half():
    cell = new_cell("kinvo_var_half")
    rows = 4
    per_row = VAR_NF // rows
    finger = VAR_W / VAR_NF
    pitch = VAR_L + 0.36
    x0 = -12.0 - per_row * pitch
    row_y = [1.2 + index * (finger + 1.2) for index in range(rows)]

    # varactor rows
    for y0 in row_y:
        xs, gate = mos(cell, x0, y0, finger * per_row, VAR_L, per_row, strap=0.5)
        for x in xs:
            via1_column(cell, x, y0 + 0.5, y0 + finger - 0.5)
        rect(cell, "m2", x0 - 0.15, y0 + 0.5, 0, y0 + finger - 0.5)
        rect(cell, "m1", x0 - 1.0, gate[1], gate[2], gate[3])
        stack(cell, x0 - 1.05, gate[1], x0 - 0.45, gate[3], "m1", "m2")

    # Each finger is contacted at both ends, so no gate current runs the whole finger. Every
    # row's fingers reach down to the bar of the row below, and the first row's to a bar of
    # their own.
    low = row_y[0] - 0.16
    for x in xs[:-1]:
        gx = x + 0.18
        for below, above in zip(row_y[:-1], row_y[1:]):
            rect(cell, "poly", gx, below + finger + 0.16, gx + VAR_L, above)
        rect(cell, "poly", gx, low - 0.33, gx + VAR_L, row_y[0])
    rect(cell, "poly", x0, low - 0.33, xs[-1], low)
    cut_array(cell, "licon", 0.17, 0.17, x0 + 0.08, low - 0.25, xs[-1] - 0.08, low - 0.08)
    rect(cell, "npc", x0 - 0.1, low - 0.35, xs[-1] + 0.1, low + 0.02)
    rect(cell, "li", x0, low - 0.25, xs[-1], low - 0.08)
    cut_array(cell, "mcon", 0.17, 0.19, x0 + 0.06, low - 0.25, xs[-1] - 0.06, low - 0.08)
    bottom_strap = (low - 0.55, low - 0.05)
    rect(cell, "m1", x0 - 0.13, bottom_strap[0], xs[-1] + 0.13, bottom_strap[1])
    rect(cell, "m2", -1.0, row_y[0] + 0.5, 0, row_y[-1] + finger - 0.5)
    top = row_y[-1] + finger + 0.13 + 0.33
    ring_box = (x0 - 1.9, -1.0, xs[-1] + 1.2, top + 1.0)
    ring(cell, *ring_box)
    rect(cell, "m2", x0 - 1.05, row_y[0] + finger, x0 - 0.45, top + 2.5)

    # coupling cap, top plate on the gate
    capm_y = ring_box[3] + 3.0
    capm_x = ring_box[0]
    mim(cell, capm_x, capm_y, VAR_CC, VAR_CC)

    # The gate current of every finger crosses this path, so the straps are tapped along
    # their length by met4 risers into a collector that meets every strip of the top plate.
    taps = [x0 + 1.5 + 5.0 * index for index in range(int((xs[-1] - x0 - 3.0) / 5.0) + 1)]
    straps = [bottom_strap] + [(y0 + finger + 0.21, y0 + finger + 0.71) for y0 in row_y]
    for strap in straps:
        for x in taps:
            stack(cell, x - 0.5, strap[0], x + 0.5, strap[1], "m1", "m4")
    collector = (capm_y - 2.4, capm_y - 1.0)
    for x in taps:
        rect(cell, "m4", x - 0.5, bottom_strap[0], x + 0.5, collector[1])
    rect(cell, "m4", min(taps[0] - 0.5, capm_x + 0.3), collector[0], taps[-1] + 0.5, collector[1])
    for strip in comb(capm_x, VAR_CC):
        rect(cell, "m4", strip, collector[0], strip + 0.4, capm_y + 1.0)
    rect(cell, "m3", capm_x + VAR_CC, capm_y + 2, -TANK_X + TANK_W / 2, capm_y + VAR_CC - 2)
    tank_drop(cell, capm_y + 2, capm_y + VAR_CC - 2)
    stack(cell, x0 - 1.2, top + 1.3, x0 - 0.2, top + 2.5, "m2", "m4")
    rect(cell, "m4", x0 - 1.5, top + 1.3, x0 - 0.2, capm_y + 1.5)

    # gate resistor, bias end at the bottom
    rx = ring_box[0] - 1.5
    ends = resistor(cell, rx, 5.2, VAR_RES_W, VAR_RES_L)
    stack(cell, ends[1][0], ends[1][1], ends[1][2], ends[1][3], "m1", "m2")
    rect(cell, "m2", ends[1][0], ends[1][3] - 0.5, x0 - 0.45, ends[1][3])
    rect(cell, "m2", x0 - 1.05, ends[1][3] - 0.5, x0 - 0.45, top + 2.5)
    stack(cell, ends[0][0], ends[0][1], ends[0][2], ends[0][3], "m1", "m2")
    rect(cell, "m2", ends[0][0], ring_box[1] - 1.6, ends[0][2], ends[0][3])
    rect(cell, "m2", ends[0][0], ring_box[1] - 1.6, 0, ring_box[1] - 1.0)

    # ring to the axis
    rect(cell, "m1", ring_box[2] - 0.4, ring_box[1], 0, ring_box[1] + 0.4)
    tank_bus(cell, ring_box[1] - 1.6, capm_y + VAR_CC + 0.5)
    return cell, ring_box, capm_y


def kinvo_var():
    half, ring_box, capm_y = var_half()
    cell = new_cell("kinvo_var")
    mirrored(cell, half)
    label(cell, "m5", "TANKP", -TANK_X, capm_y + VAR_CC / 2)
    label(cell, "m5", "TANKN", TANK_X, capm_y + VAR_CC / 2)
    label(cell, "m2", "VTUNE", 0, 2.5)
    label(cell, "m2", "VVARB", 0, ring_box[1] - 1.3)
    label(cell, "m1", "VSSA", 0, ring_box[1] + 0.2)
    return cell, ring_box


# bank

KIT = {}
PINS = {
    "nand2_1": (1.38, {"A": (1.145, 1.19), "B": (0.225, 1.19), "Y": (0.685, 0.85)}),
    "inv_2": (1.38, {"A": (0.23, 1.19), "Y": (0.69, 0.85)}),
    "inv_4": (2.3, {"A": (0.23, 1.19), "Y": (2.07, 0.85)}),
    "or2_1": (2.3, {"A": (1.15, 1.19), "B": (0.23, 1.19), "X": (2.07, 1.87)}),
    "tapvpwrvgnd_1": (0.46, {}),
}


def kit_cell(name):
    full = "sky130_fd_sc_hd__" + name
    if not KIT:
        KIT["layout"] = db.Layout()
        KIT["layout"].read(CELL_GDS)
    if layout.has_cell(full):
        return layout.cell(full)
    cell = layout.create_cell(full)
    cell.copy_tree(KIT["layout"].cell(full))

    # the kit's pin texts would merge unrelated nets once flattened
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)
    return cell


def pin(cell, x, y):
    """mcon, met1 pad and via1 on a kit cell's li pin."""
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "m1", x - 0.15, y - 0.17, x + 0.15, y + 0.17)
    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m2", x - 0.13, y - 0.17, x + 0.13, y + 0.17)


def stub(cell, x, y1, y2):
    """A met2 stub from a pin down to a met3 track."""
    vwire(cell, "m2", x, y1, y2, 0.26)
    via(cell, x, y2, "m2", "m3")


def unit_mim(cell, x, y, size):
    """A cap_mim_m3_1 reached from met5 above through via4 cuts on a bar along its upper edge."""
    mim(cell, x, y, size, size, plate=0.6, clear=1.8)
    bar = (x + 0.3, y + size - 1.6, x + size - 0.3, y + size - 0.3)
    rect(cell, "m4", *bar)
    cut_array(cell, "via4", 0.8, 0.8, bar[0] + 0.19, bar[1] + 0.19, bar[2] - 0.19, bar[3] - 0.19)


def tap_strip(cell, x1, x2, y1, y2):
    """A substrate tap contacted up to met1."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "li", x1, y1, x2, y2)
    rect(cell, "m1", x1, y1, x2, y2)
    cut_array(cell, "licon", 0.17, 0.17, x1 + 0.15, y1 + 0.1, x2 - 0.15, y2 - 0.1)
    cut_array(cell, "mcon", 0.17, 0.19, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    rect(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)


def chain(cell, x, y, count, length, flip=False):
    """Resistor segments at 1 um pitch joined in series from the bottom of the first
    (top when flipped); returns the free end pads."""
    pads = []
    for index in range(count):
        ends = resistor(cell, x + index * 1.0, y, BANK_RES_W, length)
        if index:
            end = 1 if (index % 2 == 1) != flip else 0
            a, b = pads[-1][end], ends[end]
            rect(cell, "m1", a[0], a[1] + 0.6, b[2], a[3] - 0.6)
        pads.append(ends)
    last = count - 1
    return pads[0][1 if flip else 0], pads[-1][1 if (last % 2 == 0) != flip else 0]


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def bank_row(cell, k, y0, riser, bit, segments, bias_line):
    """One row of k unit MIMs a side. The differential switch sits on the axis between the two
    plates with each plate's ground switch beside it, and each plate reaches its switch as one
    met3 sheet with via2 over its whole band. The plate bias resistors sit at the outer ends."""
    pitch = 0.15 + 0.36
    nf_s, nf_g = 15 * k, 3 * k
    xs0 = -nf_s * pitch / 2
    left0 = xs0 - 1.6 - nf_g * pitch
    right0 = xs0 + nf_s * pitch + 1.6
    switch, gate_s = mos(cell, xs0, y0, BANK_FINGER * nf_s, 0.15, nf_s, strap=0.5)
    left, gate_l = mos(cell, left0, y0, BANK_FINGER * nf_g, 0.15, nf_g, strap=0.5)
    right, gate_r = mos(cell, right0, y0, BANK_FINGER * nf_g, 0.15, nf_g, strap=0.5)
    rect(cell, "m1", gate_l[0], gate_s[1], gate_r[2], gate_s[3])
    via(cell, riser, (gate_s[1] + gate_s[3]) / 2, "m1", "m4")

    # lower band carries the p plate, upper band the n plate
    low = (y0 + 0.3, y0 + BANK_FINGER / 2 - 0.25)
    high = (y0 + BANK_FINGER / 2 + 0.25, y0 + BANK_FINGER - 0.3)
    for index, x in enumerate(switch):
        via1_column(cell, x, *(high if index % 2 else low))
    for strips, band in ((left, low), (right, high)):
        for x in strips[1::2]:
            via1_column(cell, x, *band)

    # ground switch sources down to the tap under the row, and the tap out to the spines
    tap = (y0 - 1.5, y0 - 1.1)
    for x in left[0::2] + right[0::2]:
        rect(cell, "m1", x - 0.13, tap[0], x + 0.13, y0 + 0.3)
    tap_strip(cell, left0 - 0.6, right[-1] + 0.6, *tap)
    rect(cell, "m1", -BANK_SPINE - 0.5, tap[0], BANK_SPINE + 0.5, tap[1])

    # unit mims, each side's plate one met3 sheet out to its switch band
    cap_y = y0 + BANK_FINGER / 2 - BANK_UNIT / 2
    outer = BANK_INNER + k * BANK_UNIT + (k - 1) * BANK_GAP
    for side in (-1, 1):
        for index in range(k):
            near = BANK_INNER + index * (BANK_UNIT + BANK_GAP)
            unit_mim(cell, -near - BANK_UNIT if side < 0 else near, cap_y, BANK_UNIT)
    rect(cell, "m3", -outer - 1.6, cap_y - 0.6, xs0 - 0.8, cap_y + BANK_UNIT + 0.6)
    rect(cell, "m3", -xs0 + 0.8, cap_y - 0.6, outer + 1.6, cap_y + BANK_UNIT + 0.6)
    rect(cell, "m3", xs0 - 1.0, low[0] - 0.05, switch[-1] + 0.2, low[1] + 0.05)
    rect(cell, "m3", switch[1] - 0.2, high[0] - 0.05, -xs0 + 1.0, high[1] + 0.05)
    rect(cell, "m2", left[0] - 0.2, low[0], switch[-1] + 0.2, low[1])
    rect(cell, "m2", switch[1] - 0.2, high[0], right[-1] + 0.2, high[1])
    cut_array(cell, "via2", 0.2, 0.2, left[0] - 0.115, low[0] + 0.085, switch[-1] + 0.115, low[1] - 0.085)
    cut_array(cell, "via2", 0.2, 0.2, switch[1] - 0.115, high[0] + 0.085, right[-1] + 0.115, high[1] - 0.085)

    # plate bias resistors at the outer ends, the plate end into the sheet, the bias end out
    # to its line, which runs down to the control tracks
    if not segments:
        return None
    body = y0 + 1.5
    length = BANK_PLATE_L / 2 ** bit / segments
    for side in (-1, 1):
        start = -(outer + 2.6) - (segments - 1) if side < 0 else outer + 2.6
        first, last = chain(cell, start, body, segments, length)
        if segments == 1:
            bias, plate = first, last
        else:
            plate, bias = (last, first) if side < 0 else (first, last)
        px, py = centre(plate)
        via(cell, px, py, "m1", "m3")
        a, b = sorted((side * (outer + 1.0), px))
        rect(cell, "m3", a, py - 0.25, b, py + 0.25)
        bx, by = centre(bias)
        via(cell, bx, by, "m1", "m2")
        hwire(cell, "m2", bx, side * bias_line, by, 0.4)
        a, b = sorted((start - 0.635, start + segments - 1 + 0.635))
        rect(cell, "rpm", a, body - 2.36, b, body + length + 2.36)
    return by


def fixed_halves(cell, y):
    """The centring capacitance as two floating MIMs in antiparallel, top plate on TANKP on the
    left and on TANKN on the right. Each bottom plate crosses the axis in its own half of the row
    to a via stack under the other node's plane."""
    size = BANK_FIXED
    for side in (-1, 1):
        x = -6.0 - size if side < 0 else 6.0
        unit_mim(cell, x, y, size)
        band = (y - 0.6, y + size / 2 - 0.3) if side < 0 else (y + size / 2 + 0.3, y + size + 0.6)
        a, b = sorted((side * (6.0 - 0.6), -side * 4.6))
        rect(cell, "m3", a, band[0], b, band[1])
        a, b = sorted((-side * 2.3, -side * 4.6))
        stack(cell, a, band[0] + 0.2, b, band[1] - 0.2, "m3", "m5")
    return y + size


def kinvo_bank():
    cell = new_cell("kinvo_bank")
    track = {name: 1.4 + 0.8 * index for index, name in enumerate(
        ["VDDA", "EN", "ENB", "CODE0", "CODE1", "CODE2", "onb", "offb0", "offb1", "offb2",
         "top0", "top1", "top2", "bias0", "bias1", "bias2"])}
    edge = -40.0
    spans = {}

    def drop(x, y, net):
        stub(cell, x, y, track[net])
        spans.setdefault(net, []).append(x)

    # unit rows, bit 2 in two rows of bit 1's shape, then the fixed halves
    risers = {0: 1.0, 1: -1.0, 2: 0.0}
    rows = [(0, 1, 40.0), (1, 2, 53.6), (2, 2, 67.2), (2, 2, 80.8)]
    gates = {}
    lines = {bit: BANK_SPINE - 3.0 + 0.8 * bit for bit in range(3)}
    for index, (bit, k, y0) in enumerate(rows):
        segments = BANK_PLATE_SEGMENTS[bit] if index < 3 else 0
        bias_y = bank_row(cell, k, y0, risers[bit], bit, segments, lines[bit])
        gates[bit] = y0 + BANK_FINGER + 0.46
        if bias_y is not None:
            for side in (-1, 1):
                vwire(cell, "m2", side * lines[bit], track[f"bias{bit}"], bias_y, 0.4)
                via(cell, side * lines[bit], track[f"bias{bit}"], "m2", "m3")
                spans.setdefault(f"bias{bit}", []).append(side * lines[bit])

    # the two rows of bit 2 share one plate a side, joined beside the switches
    outer = BANK_INNER + 2 * BANK_UNIT + BANK_GAP
    inner = 15 * 2 * (0.15 + 0.36) / 2 + 0.8
    for side in (-1, 1):
        a, b = sorted((side * (outer + 1.6), side * inner))
        rect(cell, "m3", a, rows[2][2] + 4.0, b, rows[3][2] + 6.0)
    top = fixed_halves(cell, 93.6) + 1.0

    # tank planes over the units, top plates reached through via4
    rect(cell, "m5", -outer - 0.6, 38.0, -BANK_PLANE, top)
    rect(cell, "m5", BANK_PLANE, 38.0, outer + 0.6, top)

    # substrate fence between the control rows and the mims, and the vssa spines
    tap_strip(cell, -BANK_SPINE - 0.5, BANK_SPINE + 0.5, 36.6, 37.0)
    for side in (-1, 1):
        a, b = sorted((side * (BANK_SPINE - 0.5), side * (BANK_SPINE + 0.5)))
        rect(cell, "m1", a, 0.0, b, rows[-1][2] - 1.1)
    rect(cell, "m1", -BANK_SPINE - 0.5, 0.0, BANK_SPINE + 0.5, 0.6)

    # code drivers on the axis, under the vssa shields of the buses
    row_y = 16.0
    groups = [["or2_1", "nand2_1", "inv_2"], ["nand2_1", "inv_4", "or2_1"], ["inv_2", "nand2_1", "or2_1"]]
    order = ["tapvpwrvgnd_1"]
    for bit in (0, 2, 1):
        order += [(name, bit) for name in groups[[0, 2, 1].index(bit)]] + ["tapvpwrvgnd_1"]
    width = sum(PINS[name if isinstance(name, str) else name[0]][0] for name in order)
    x = -width / 2
    taps = []
    for entry in order:
        name, bit = (entry, None) if isinstance(entry, str) else entry
        cell.insert(db.CellInstArray(kit_cell(name).cell_index(), db.Trans(grid(x), grid(row_y))))
        pins = PINS[name][1]
        nets = {
            "nand2_1": {"A": f"CODE{bit}", "B": "EN", "Y": "onb"},
            "or2_1": {"A": f"CODE{bit}", "B": "ENB", "X": f"offb{bit}"},
            "inv_2": {"A": "onb", "Y": None}, "inv_4": {"A": "onb", "Y": None},
        }.get(name, {})
        for pin_name, net in nets.items():
            px, py = x + pins[pin_name][0], row_y + pins[pin_name][1]
            pin(cell, px, py)
            if net is None:
                # the inverter output climbs on met2, crosses on met3 and rises on met4 to its rows
                y_on = row_y + 4.0 + 0.8 * bit
                vwire(cell, "m2", px, py, y_on, 0.26)
                via(cell, px, y_on, "m2", "m3")
                hwire(cell, "m3", px, risers[bit], y_on, 0.4)
                via(cell, risers[bit], y_on, "m3", "m4")
                vwire(cell, "m4", risers[bit], y_on, gates[bit], 0.4)
                continue
            stub(cell, px, py, track[net])
            spans.setdefault(net if net != "onb" else f"onb{bit}", []).append(px)
        if name == "tapvpwrvgnd_1":
            taps.append(x + 0.23)
        x += PINS[name][0]

    # supplies of the row through its tap cells
    via(cell, taps[1], row_y + 2.72, "m1", "m2")
    stub(cell, taps[1], row_y + 2.72, track["VDDA"])
    spans.setdefault("VDDA", []).append(taps[1])
    via(cell, taps[0], row_y, "m1", "m2")
    vwire(cell, "m2", taps[0], row_y, 0.3, 0.26)
    via(cell, taps[0], 0.3, "m1", "m2")

    # the buses see vssa, not the control wiring, over the control rows
    for side in (-1, 1):
        a, b = sorted((side * (TANK_X - TANK_W / 2 - 0.8), side * (TANK_X + TANK_W / 2 + 0.8)))
        rect(cell, "m4", a, 0.0, b, 36.2)
        a, b = sorted((side * (TANK_X - 2.0), side * (TANK_X + 1.0)))
        stack(cell, a, 0.0, b, 0.6, "m1", "m4")

    # off-plate dividers: top, then bias, then vssa at the far end
    base = 19.0
    x = -29.0
    for bit in range(3):
        length = BANK_DIVIDER_L / 2 ** bit
        count = 2 * max(1, int(-(-length // 25)))
        top_end, bias_end = chain(cell, x, base, count, length / count)
        bias_start, ground = chain(cell, x + count, base, count, length / count)
        rect(cell, "m1", bias_end[0], bias_end[1] + 0.6, bias_start[2], bias_end[3] - 0.6)
        for box, name in ((top_end, f"top{bit}"), (bias_end, f"bias{bit}")):
            bx, by = centre(box)
            if name.startswith("bias"):
                bx += 0.5
            via(cell, bx, by, "m1", "m2")
            drop(bx, by, name)
        bx, by = centre(ground)
        via(cell, bx, by, "m1", "m2")
        vwire(cell, "m2", bx, by, 0.3, 0.26)
        via(cell, bx, 0.3, "m1", "m2")
        x += 2 * count
    rect(cell, "rpm", -29.635, base - 2.36, x - 1 + 0.635, base + BANK_DIVIDER_L / 2 + 2.36)

    # off-plate headers in their own well, one row per bit
    well = (14.0, 15.0, 34.5, 35.5)
    ring(cell, *well, kind="n")
    finger = BANK_HEADER_W / BANK_HEADER_NF
    x0 = well[0] + 2.5
    for bit in range(3):
        y0 = 16.5 + 6.2 * bit
        low, high = (y0 + 0.3, y0 + 1.8), (y0 + 2.2, y0 + 3.7)
        rect(cell, "m2", well[0], low[0], well[2], low[1])
        stack(cell, well[0], low[0], well[0] + 0.4, low[1], "m1", "m2")
        stack(cell, well[2] - 0.4, low[0], well[2], low[1], "m1", "m2")
        nf = BANK_HEADER_NF * 2 ** bit
        strips, gate = mos(cell, x0, y0, finger * nf, BANK_HEADER_L, nf, kind="p", strap=0.5)
        for index, sx in enumerate(strips):
            via1_column(cell, sx, *(high if index % 2 else low))
        dx = x0 - 0.8 * (bit + 1)
        rect(cell, "m2", dx - 0.2, high[0], strips[1::2][-1] + 0.2, high[1])
        via(cell, dx, sum(high) / 2, "m2", "m3")
        vwire(cell, "m3", dx, sum(high) / 2, well[1] - 0.8, 0.4)
        via(cell, dx, well[1] - 0.8, "m2", "m3")
        drop(dx, well[1] - 0.8, f"top{bit}")
        gx = well[2] - 3.0 + 0.8 * bit
        gy = (gate[1] + gate[3]) / 2
        rect(cell, "m1", gate[0], gate[1], gx + 0.3, gate[3])
        via(cell, gx, gy, "m1", "m3")
        vwire(cell, "m3", gx, gy, well[1] - 0.8, 0.4)
        via(cell, gx, well[1] - 0.8, "m2", "m3")
        drop(gx, well[1] - 0.8, f"offb{bit}")
    via(cell, well[2] - 0.2, well[1] + 0.2, "m1", "m2")
    drop(well[2] - 0.2, well[1] + 0.2, "VDDA")

    # channel tracks
    for net in ["VDDA", "EN", "ENB", "CODE0", "CODE1", "CODE2"]:
        spans.setdefault(net, []).append(edge)
    for net, xs in spans.items():
        y = track[net[:3] if net.startswith("onb") else net]
        hwire(cell, "m3", min(xs), max(xs), y, 0.4)

    tank_bus(cell, 0.0, top, sides=(-1, 1))
    for name in ["VDDA", "EN", "ENB", "CODE0", "CODE1", "CODE2"]:
        label(cell, "m3", name, edge, track[name])
    label(cell, "m1", "VSSA", -30.0, 0.3)
    label(cell, "m5", "TANKP", -TANK_X, top - 2.0)
    label(cell, "m5", "TANKN", TANK_X, top - 2.0)
    return cell
# tail

def kinvo_tail():
    cell = new_cell("kinvo_tail")
    switch_w, switch_l, switch_nf = TAIL_SWITCH
    switch_finger = switch_w / switch_nf
    pmos_finger = TAIL_PMOS[0] / TAIL_PMOS[2]
    replica_rows = -(-TAIL_PREPLICA[2] // TAIL_PMOS[2])
    pmos_rows = [1.5 + (pmos_finger + 2.5) * index for index in range(replica_rows + 1)]
    floor = max(14.0, 1.5 + switch_finger + 2.0, pmos_rows[-1] + pmos_finger + 2.0,
                5.0 + TAIL_RCAS[1] + 5.2, 3.5 + TAIL_RREP[1] + 5.2)
    # nets reached from the rows above take the upper tracks, so no stub from below meets them
    nets = ["EN", "ENB", "IBIAS", "VGB", "VBN", "tailgate", "cascode", "mirror", "pgate"]
    track = {net: floor + 1.5 + 0.8 * index for index, net in enumerate(nets)}
    below, above = floor + 0.7, track[nets[-1]] + 0.8
    spans = {}
    edge = -38.0

    def term(x, y, net, low="m1"):
        """From a device terminal to its channel track: met3 to the channel edge, then a met2 stub."""
        end = below if y < below else above
        via(cell, x, y, low, "m3")
        vwire(cell, "m3", x, y, end, 0.4)
        via(cell, x, end, "m2", "m3")
        stub(cell, x, end, track[net])
        spans.setdefault(net, []).append(x)

    def bands(strips, low, high):
        for index, x in enumerate(strips):
            via1_column(cell, x, *(high if index % 2 else low))

    # cascode resistor and bias switch
    start = -37.0
    rx = start + 2.0
    ends = resistor(cell, rx, 5.0, *TAIL_RCAS)
    term(rx - 0.4, centre(ends[0])[1], "cascode")
    term(rx + 0.4, centre(ends[1])[1], "mirror")

    # output gate resistor
    gx = rx + 2.6
    ends = resistor(cell, gx, 5.0, *TAIL_RTAIL)
    term(gx, centre(ends[0])[1], "mirror")
    bx, by = centre(ends[1])
    hwire(cell, "m1", gx, gx + 0.8, by, 0.32)
    term(gx + 0.8, by, "tailgate")

    x0 = gx + 2.5
    y0 = 1.5
    strips, gate = mos(cell, x0, y0, switch_w, switch_l, switch_nf, kind="nlvt", strap=0.5)
    low = (y0 + 0.3, y0 + 0.37 * switch_finger)
    high = (y0 + 0.48 * switch_finger, y0 + 0.92 * switch_finger)
    bands(strips, low, high)
    rect(cell, "m2", x0 - 0.2, low[0], strips[-1] + 0.2, low[1])
    rect(cell, "m2", x0 + 0.6, high[0], strips[-1] + 0.2, high[1])
    term(x0 + 2.0, sum(high) / 2, "IBIAS", "m2")
    term(x0 - 0.6, sum(low) / 2, "cascode", "m2")
    rect(cell, "m2", x0 - 0.8, low[0], x0, low[1])
    term(strips[-1] + 0.7, (gate[1] + gate[3]) / 2, "EN")
    rect(cell, "m1", gate[0], gate[1], strips[-1] + 1.0, gate[3])
    cursor = strips[-1] + 1.8

    # clamps, sources straight down to the ring
    w, l, nf = TAIL_CLAMP
    for net in ["cascode", "mirror", "tailgate", "VGB", "VBN"]:
        strips, gate = mos(cell, cursor, 3.0, w, l, nf, strap=0.5)
        rect(cell, "m1", cursor - 0.13, 0.0, cursor + 0.13, 3.5)
        term(strips[1], 3.5, net)
        rect(cell, "m1", gate[0], gate[1], cursor + 1.7, gate[3])
        term(cursor + 1.4, (gate[1] + gate[3]) / 2, "ENB")
        cursor += 2.0

    # gate bias replica, its instances sharing one drain strip
    w, l, nf = TAIL_REPLICA
    x0 = cursor + 0.5
    strips, gate = mos(cell, x0, 3.0, w * nf, l, nf, strap=0.5)
    for x in strips[1::2]:
        rect(cell, "m1", x - 0.13, 3.0 + w - 0.5, x + 0.13, gate[3])
    term(strips[1], 3.0 + w - 0.4, "VGB")
    rx = strips[-1] + 1.4 + max(TAIL_RREP[0] / 2 + 0.29, 0.635)
    ends = resistor(cell, rx, 3.5, *TAIL_RREP)
    top_y = centre(ends[1])[1]
    for x in strips[0::2]:
        via(cell, x, 3.3, "m1", "m2")
    via(cell, rx, top_y, "m1", "m2")
    hwire(cell, "m2", strips[0], rx, 3.3, 0.37)
    vwire(cell, "m2", rx, 3.3, top_y, 0.37)
    rect(cell, "m1", ends[0][0], 0.0, ends[0][2], ends[0][3])

    # detector bias
    w, l, nf = TAIL_NDET
    x0 = rx + max(TAIL_RREP[0] / 2 + 0.29, 0.635) + 0.9
    strips, gate = mos(cell, x0, 3.0, w, l, nf, strap=0.5)
    rect(cell, "m1", x0 - 0.13, 0.0, x0 + 0.13, 3.5)
    rect(cell, "m1", strips[1] - 0.13, 3.0 + w - 0.5, strips[1] + 0.13, gate[3])
    term(strips[1], 3.0 + w / 2, "VBN")
    right = strips[-1] + 1.24
    ring(cell, start, 0.0, right, floor)

    # pmos mirror and clamp in the well
    well_left = right + 1.4
    w, l, nf = TAIL_PMOS
    x0 = well_left + 1.5
    last = x0 + nf * (l + 0.36)
    det_w, det_l, det_nf = TAIL_PDET
    well_right = max(last + 1.3 + det_nf * (det_l + 0.36) + 1.28, last + 1.8 + 2.5)
    ring(cell, well_left, 0.0, well_right, floor, kind="n")
    rows = []
    for index, y0 in enumerate(pmos_rows):
        low = (y0 + 0.3, y0 + 0.45 * pmos_finger)
        high = (y0 + 0.55 * pmos_finger, y0 + pmos_finger - 0.3)
        if index < replica_rows:
            count = TAIL_PREPLICA[2] // replica_rows
            width_row = TAIL_PREPLICA[0] / TAIL_PREPLICA[2] * count
        else:
            count, width_row = nf, w
        strips, gate = mos(cell, x0, y0, width_row, l, count, kind="p", strap=0.5, split=(low, high))
        bands(strips, low, high)
        rect(cell, "m2", well_left, low[0], well_right, low[1])
        stack(cell, well_left, low[0], well_left + 0.4, low[1], "m1", "m2")
        stack(cell, well_right - 0.4, low[0], well_right, low[1], "m1", "m2")
        rect(cell, "m2", strips[1] - 0.2, high[0], strips[-2] + 0.2, high[1])
        rows.append((strips, gate, low, high))

    # replica rows drive vgb, the last row is the diode
    for index, (strips, gate, low, high) in enumerate(rows[:-1]):
        term(x0 + 5.5 + 4.0 * index, sum(high) / 2, "VGB", "m2")
        term(x0 + 7.5 + 4.0 * index, (gate[1] + gate[3]) / 2, "pgate")
    strips, gate, low, high = rows[-1]
    dx = x0 + 5.5 + 4.0 * replica_rows
    rect(cell, "m2", dx - 0.2, high[0], dx + 0.2, gate[3])
    via(cell, dx, (gate[1] + gate[3]) / 2, "m1", "m2")
    term(dx, sum(high) / 2, "pgate", "m2")
    pd_gate = gate

    y0 = pmos_rows[-1]
    strips, gate = mos(cell, last + 1.3, y0, det_w, det_l, det_nf, kind="p", strap=0.5)
    high = (low[1] + 0.4, y0 + det_w / det_nf - 0.3)
    bands(strips, (low[0], min(low[1], high[1] - 0.6)), high)
    rect(cell, "m2", last + 0.6, high[0], strips[1] + 0.2, high[1])
    term(last + 0.8, sum(high) / 2, "VBN", "m2")
    rect(cell, "m1", pd_gate[0], gate[1], gate[2], gate[3])

    w, l, nf = TAIL_CLAMP
    x0 = last + 1.8
    strips, gate = mos(cell, x0, 4.5, w, l, nf, kind="p", strap=0.5)
    rect(cell, "m1", x0 - 0.13, 0.0, x0 + 0.13, 5.0)
    term(strips[1], 5.0, "pgate")
    rect(cell, "m1", gate[0], gate[1], x0 + 1.7, gate[3])
    term(x0 + 1.4, (gate[1] + gate[3]) / 2, "EN")

    # output mirror under its cascode, the reference devices in the middle of both rows,
    # a dummy gate at the outer end of each half
    w, l, nf = TAIL_MIROUT
    mirror_finger = w / nf
    wc, lc, nfc = TAIL_CASOUT
    cascode_finger = wc / nfc
    bottom = above + 0.4
    ym = bottom + 1.2
    yc = ym + mirror_finger + 2.0
    top = yc + cascode_finger + 2.0
    m_low = (ym + 0.5, ym + mirror_finger / 2 - 0.5)
    m_high = (ym + mirror_finger / 2 + 0.5, ym + mirror_finger - 0.5)
    c_low = (yc + 0.4, yc + cascode_finger / 2 - 0.4)
    c_high = (yc + cascode_finger / 2 + 0.4, yc + cascode_finger - 0.4)
    strap = (ym + mirror_finger - 0.3, yc - 0.3)
    pitch_m, pitch_c = l + 0.36, lc + 0.36
    width = 3.5 + max(nf - nf // 2, nfc - nfc // 2) * max(pitch_m, pitch_c) + 3.54
    ring(cell, -width, bottom, width, top)
    gates_m, gates_c = [], []
    tail_bar = (-3.5 - (nfc // 2) * pitch_c, top + 0.3, 3.5 + (nfc - nfc // 2) * pitch_c, top + 1.5)
    for side in (-1, 1):
        count_m = nf // 2 if side < 0 else nf - nf // 2
        count_c = nfc // 2 if side < 0 else nfc - nfc // 2
        xm = -3.5 - count_m * pitch_m if side < 0 else 3.5
        xc = -3.5 - count_c * pitch_c if side < 0 else 3.5
        strips_m, gate_m = mos(cell, xm, ym, mirror_finger * count_m, l, count_m, strap=0.5, split=(m_low, m_high),
                               dummy=bottom + 0.4, ends=(side,))
        strips_c, gate_c = mos(cell, xc, yc, cascode_finger * count_c, lc, count_c, kind="nlvt", strap=0.5,
                               split=(c_low, c_high), dummy=yc - 0.7, ends=(side,))
        gates_m.append(gate_m)
        gates_c.append(gate_c)
        bands(strips_m, m_low, m_high)
        bands(strips_c, c_low, c_high)
        outer_m = strips_m[0] if side < 0 else strips_m[-1]
        jumper = (outer_m - 1.4, outer_m - 0.6) if side < 0 else (outer_m + 0.6, outer_m + 1.4)
        rect(cell, "m2", min(jumper[0], strips_m[0] - 0.2), m_high[0], max(jumper[1], strips_m[-1] + 0.2), m_high[1])
        rect(cell, "m2", min(jumper[0], strips_c[0] - 0.2), c_low[0], max(jumper[1], strips_c[-1] + 0.2), c_low[1])
        rect(cell, "m2", jumper[0], m_high[0], jumper[1], c_low[1])
        stack(cell, jumper[0], strap[0], jumper[1], strap[1], "m2", "m4")
        rect(cell, "m2", strips_c[0] - 0.2, c_high[0], strips_c[-1] + 0.2, c_high[1])

        # the tail node leaves on met2 straps so little metal faces the cascode sources
        for offset in (1.0, 7.0, 13.0):
            x = side * (3.5 + offset)
            rect(cell, "m2", x - 0.75, c_high[0], x + 0.75, top + 0.9)
            stack(cell, x - 0.75, top + 0.3, x + 0.75, top + 0.9, "m2", "m3")
    rect(cell, "m4", -width + 2.1, strap[0], width - 2.1, strap[1])
    rect(cell, "m2", -width, m_low[0], width, m_low[1])
    stack(cell, -width, m_low[0], -width + 0.4, m_low[1], "m1", "m2")
    stack(cell, width - 0.4, m_low[0], width, m_low[1], "m1", "m2")

    w, l, nf = TAIL_MIRIN
    wc, lc, nfc = TAIL_CASIN
    reference = []
    top_m = (m_high[0], min(m_high[1], ym + w / nf - 0.5))
    top_c = (c_high[0], min(c_high[1], yc + wc / nfc - 0.4))
    for side, x0m, x0c in ((-1, -2.0, -1.95), (1, 1.39, 1.44)):
        # a dummy gate at both ends of each reference device, its outer strip tied to the
        # neighbouring strip so that the dummy is shorted
        strips_m, gate_m = mos(cell, x0m, ym, w, l, nf, strap=0.5, dummy=bottom + 0.4)
        strips_c, gate_c = mos(cell, x0c, yc, wc, lc, nfc, kind="nlvt", strap=0.5, dummy=yc - 0.7)
        outer_m = (strips_m[0] - (l + 0.36), strips_m[-1] + (l + 0.36))
        outer_c = (strips_c[0] - (lc + 0.36), strips_c[-1] + (lc + 0.36))
        for strip, near in ((outer_m[0], strips_m[0]), (outer_m[1], strips_m[1]),
                            (outer_c[0], strips_c[0]), (outer_c[1], strips_c[1])):
            a, b = sorted((strip, near))
            rect(cell, "m1", a - 0.13, (ym if strip in outer_m else yc) + 1.0, b + 0.13,
                 (ym if strip in outer_m else yc) + 1.3)
        via1_column(cell, strips_m[0], *m_low)
        via1_column(cell, strips_m[1], *top_m)
        via1_column(cell, strips_c[0], *c_low)
        via1_column(cell, strips_c[1], *top_c)
        reference.append(gate_m)
        rect(cell, "m1", gate_c[0], gate_c[1], gate_c[2], gates_c[0][3])
        a, b = sorted((strips_m[1], strips_c[0]))
        rect(cell, "m2", a - 0.2, m_high[0], b + 0.2, c_low[1])
        rect(cell, "m2", strips_c[1] - 0.2, c_high[0], strips_c[1] + 1.05, c_high[1])
        if side < 0:
            mirror_y = (gate_m[1] + gate_m[3]) / 2
            via(cell, -0.6, sum(c_high) / 2, "m2", "m3")
            vwire(cell, "m3", -0.6, sum(c_high) / 2, mirror_y, 0.4)
            term(-0.6, mirror_y, "mirror")
        else:
            term(2.6, sum(c_high) / 2, "pgate", "m2")
    rect(cell, "m1", reference[0][0], reference[0][1], reference[1][2], reference[0][3])
    # the references and the output halves share one implant across the middle, clear of the
    # spacing between separate shapes
    rect(cell, "nsdm", -3.5, ym - 0.125, 3.5, ym + mirror_finger + 0.125)
    rect(cell, "nsdm", -3.5, yc - 0.125, 3.5, yc + cascode_finger + 0.125)
    rect(cell, "lvtn", -3.5, yc - 0.18, 3.5, yc + cascode_finger + 0.18)

    # the output gate is not the mirror node, so each half reaches its own track
    term(gates_m[0][0] + 0.5, (gates_m[0][1] + gates_m[0][3]) / 2, "tailgate")
    term(gates_m[1][2] - 0.5, (gates_m[1][1] + gates_m[1][3]) / 2, "tailgate")
    rect(cell, "m1", gates_c[0][0], gates_c[0][1], gates_c[1][2], gates_c[0][3])
    term(1.0, (gates_c[0][1] + gates_c[0][3]) / 2, "cascode")
    rect(cell, "m3", *tail_bar)
    rect(cell, "m1", -width, floor - 0.4, -width + 0.4, bottom + 0.4)

    # substrate tie under the cascode row, so no output finger lies far from a tap
    tie = (yc - 1.1, yc - 0.7)
    rect(cell, "tap", -width + 0.4, tie[0], width - 0.4, tie[1])
    rect(cell, "psdm", -width + 0.275, tie[0] - 0.125, width - 0.275, tie[1] + 0.125)
    rect(cell, "li", -width + 0.4, tie[0], width - 0.4, tie[1])
    cut_array(cell, "licon", 0.17, 0.17, -width + 0.5, tie[0] + 0.1, width - 0.5, tie[1] - 0.1)

    # channel tracks
    for net in ["EN", "ENB", "IBIAS", "VGB", "VBN"]:
        spans.setdefault(net, []).append(edge)
    for net, xs in spans.items():
        hwire(cell, "m3", min(xs), max(xs), track[net], 0.4)
    for net in ["EN", "ENB", "IBIAS", "VGB", "VBN"]:
        label(cell, "m3", net, edge, track[net])
    supply = (well_left + well_right) / 2
    label(cell, "m3", "TAIL", -10.0, top + 1.0)
    label(cell, "m1", "VDDA", supply, 0.2)
    label(cell, "m1", "VSSA", -20.0, 0.2)
    return cell, {"track": track, "top": top, "bar": tail_bar, "supply": supply}


# pair

def pair_row(cell, y0, first):
    """One row of the pair, gates in the pattern A A B B from the left when first is A, so
    every source strip lies between an A gate and a B gate and the differential current
    never runs along the source line. A dummy gate tied to the substrate closes each end.
    A gates reach a bar above the row, B gates one below. Returns the strips and the bands."""
    finger = PAIR_W / PAIR_NF
    pitch = PAIR_L + 0.36
    count = PAIR_NF
    x0 = -count * pitch / 2
    xs = [x0 + index * pitch for index in range(count + 1)]
    kinds = [first if index % 4 < 2 else ("B" if first == "A" else "A") for index in range(count)]
    y1 = y0 + finger
    ends = (x0 - pitch, xs[-1] + pitch)
    rect(cell, "diff", ends[0] - 0.18, y0, ends[1] + 0.18, y1)
    rect(cell, "nsdm", ends[0] - 0.305, y0 - 0.125, ends[1] + 0.305, y1 + 0.125)

    # sources on even strips, the drain of each gate pair on odd ones
    bands = {"S": (y0 + 0.2, y0 + 0.95), "A": (y0 + 1.25, y0 + 2.0), "B": (y0 + 2.3, y0 + 3.05)}
    nets = ["S" if index % 2 == 0 else kinds[index - 1] for index in range(count + 1)]
    for x, net in list(zip(xs, nets)) + [(ends[0], "S"), (ends[1], "S")]:
        cut_array(cell, "licon", 0.17, 0.17, x - 0.085, y0 + 0.08, x + 0.085, y1 - 0.08)
        rect(cell, "li", x - 0.085, y0, x + 0.085, y1)
        cut_array(cell, "mcon", 0.17, 0.19, x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1)
        rect(cell, "m1", x - 0.13, y0 + 0.04, x + 0.13, y1 - 0.04)
        via1_column(cell, x, *bands[net])
    for net, (low, high) in list(bands.items()):
        strips = [x for x, kind in zip(xs, nets) if kind == net] + ([ends[0], ends[1]] if net == "S" else [])
        rect(cell, "m2", min(strips) - 0.2, low, max(strips) + 0.2, high)
        rect(cell, "m3", min(strips) - 0.2, low, max(strips) + 0.2, high)
        cut_array(cell, "via2", 0.2, 0.2, min(strips) - 0.115, low + 0.085, max(strips) + 0.115, high - 0.085)
        bands[net] = (low, high, min(strips) - 0.2, max(strips) + 0.2)

    # gates, A up to the bar above, B down to the bar below
    top_bar, bottom_bar = (y1 + 0.34, y1 + 0.67), (y0 - 0.67, y0 - 0.34)
    for x, kind in zip(xs[:-1], kinds):
        gx = x + 0.18
        rect(cell, "poly", gx, bottom_bar[0] if kind == "B" else y0 - 0.13, gx + PAIR_L,
             top_bar[1] if kind == "A" else y1 + 0.13)
    straps = {}
    for kind, (low, high) in (("A", top_bar), ("B", bottom_bar)):
        gates = [x + 0.18 for x, k in zip(xs[:-1], kinds) if k == kind]
        left, right = gates[0], gates[-1] + PAIR_L
        rect(cell, "poly", left, low, right, high)
        rect(cell, "npc", left - 0.1, low - 0.02, right + 0.1, high + 0.02)
        cut_array(cell, "licon", 0.17, 0.17, left + 0.08, low + 0.08, right - 0.08, high - 0.08)
        rect(cell, "li", left, low + 0.08, right, high - 0.08)
        cut_array(cell, "mcon", 0.17, 0.19, left + 0.06, low + 0.08, right - 0.06, high - 0.08)
        strap = (high - 0.3, high + 0.2) if kind == "A" else (low - 0.2, low + 0.3)
        straps[kind] = strap
        rect(cell, "m1", left - 0.13, strap[0], right + 0.13, strap[1])

    # dummy gates, each tied to the substrate through a pad below the row and li
    for side, x in ((-1, ends[0]), (1, xs[-1])):
        gx = x + 0.18
        rect(cell, "poly", gx, y0 - 0.9, gx + PAIR_L, y1 + 0.13)
        pad = (gx + PAIR_L / 2 - 0.165 + side * 0.4, y0 - 1.23, gx + PAIR_L / 2 + 0.165 + side * 0.4, y0 - 0.9)
        a, b = sorted((gx, pad[2] if side > 0 else pad[0]))
        rect(cell, "poly", a, y0 - 1.23, b + (0 if side > 0 else PAIR_L), y0 - 0.9)
        rect(cell, "poly", *pad)
        rect(cell, "npc", pad[0] - 0.1, pad[1] - 0.1, pad[2] + 0.1, pad[3] + 0.1)
        cut_array(cell, "licon", 0.17, 0.17, pad[0] + 0.08, pad[1] + 0.08, pad[2] - 0.08, pad[3] - 0.08)
        a, b = min(pad[0], side * (PAIR_REACH - 0.2)), max(pad[2], side * (PAIR_REACH - 0.2))
        rect(cell, "li", a, pad[1], b, pad[3])
    return xs, ends, bands, straps


def kinvo_pair():
    cell = new_cell("kinvo_pair")
    finger = PAIR_W / PAIR_NF
    reach = PAIR_REACH
    bus_in, bus_out = TANK_X - TANK_W / 2 + 0.5, TANK_X + TANK_W / 2 - 0.5

    # two rows of the pattern, the second starting with B, so the pair is common-centroid in
    # both directions and each row is its own mirror image with A and B exchanged
    rows = [(4.0, "A"), (4.0 + finger + 2.0, "B")]
    drawn = [pair_row(cell, y0, first) for y0, first in rows]
    ring_top = rows[-1][0] + finger + 0.67 + 0.2 + 0.8
    ring(cell, -reach, 2.0, reach, ring_top)
    xs, ends = drawn[0][0], drawn[0][1]

    # each drain band climbs on a met4 sheet under its own bus, so both routes are mirror images
    zone = (ring_top + 0.4, ring_top + 2.4)
    for side, kind in ((-1, "A"), (1, "B")):
        a, b = sorted((side * bus_in, side * bus_out))
        rect(cell, "m4", a, drawn[0][2][kind][0], b, zone[1])
        for _, _, bands, _ in drawn:
            low, high, left, right = bands[kind]
            cut_array(cell, "via3", 0.2, 0.2, max(a, left) + 0.09, low + 0.09, min(b, right) - 0.09, high - 0.09)
        stack(cell, a, zone[0], b, zone[1], "m4", "m5")

    # sources joined by one met4 strap across both rows beside the axis, and out to the tail caps
    tail = (-3.6, 0.4)
    rect(cell, "m4", tail[0], drawn[0][2]["S"][0], tail[1], drawn[1][2]["S"][1])
    for _, _, bands, _ in drawn:
        cut_array(cell, "via3", 0.2, 0.2, tail[0] + 0.09, bands["S"][0] + 0.09, tail[1] - 0.09, bands["S"][1] - 0.09)
        for side in (-1, 1):
            a, b = sorted((side * (ends[1] + 0.2), side * (reach + 2.0)))
            rect(cell, "m3", a, *bands["S"][:1], b, bands["S"][1])
    rect(cell, "m3", -4.0, 0.0, -1.0, drawn[0][2]["S"][1])

    # gate lines, gatep from the right ends of the A straps, gaten from the left ends of the B
    # straps, each up to its coupling cap on its own side
    line = ends[1] + 0.9
    cap_y = zone[1] + 2.5
    for side, kind in ((1, "A"), (-1, "B")):
        x = side * line
        for _, _, _, straps in drawn:
            strap = straps[kind]
            a, b = sorted((side * 5.0, x + side * 0.2))
            rect(cell, "m1", a, strap[0], b, strap[1])
            via(cell, x, sum(strap) / 2, "m1", "m2")
        low = sum(drawn[0][3][kind]) / 2
        vwire(cell, "m2", x, low, cap_y - 2.2, 0.4)
        via(cell, x, cap_y - 2.2, "m2", "m4")
        vwire(cell, "m4", x, cap_y - 2.2, cap_y - 1.2, 0.5)

    # gate coupling caps, each under the bus of its bottom plate, the top plate's strips joined
    # below the cap by a bar that the gate line meets
    for side in (-1, 1):
        x = -4.0 - PAIR_CC if side < 0 else 4.0
        mim(cell, x, cap_y, PAIR_CC, PAIR_CC)
        rect(cell, "m3", x - 0.5, cap_y + PAIR_CC, x + PAIR_CC + 0.5, cap_y + PAIR_CC + 3.5)
        a, b = sorted((side * bus_in, side * bus_out))
        stack(cell, a, cap_y + PAIR_CC + 1.5, b, cap_y + PAIR_CC + 3.5, "m3", "m5")
        a, b = sorted((x + 0.3, side * (line + 0.25)))
        rect(cell, "m4", a, cap_y - 1.45, max(b, x + PAIR_CC - 0.3), cap_y - 0.95)
        for strip in comb(x, PAIR_CC):
            rect(cell, "m4", strip, cap_y - 1.45, strip + 0.4, cap_y + 1.0)

    # gate resistors, bias ends joined at the bottom, vgb down beside the axis on met4
    res_y = cap_y + 2.1
    tops = []
    for side in (-1, 1):
        ends_r = resistor(cell, side * 2.0, res_y, PAIR_RES_W, PAIR_RES_L)
        tops.append(centre(ends_r[1]))
        bottom = ends_r[0]
    rect(cell, "m1", -2.0 - 0.125, bottom[1], 2.0 + 0.125, bottom[1] + 0.5)
    via(cell, 2.0, bottom[1] + 0.25, "m1", "m4")
    rect(cell, "m4", 1.2, 0.2, 2.8, bottom[1] + 0.5)
    spine = cap_y + PAIR_CC - 0.7
    for (x, y), side in zip(tops, (-1, 1)):
        via(cell, x, y, "m1", "m4")
        hwire(cell, "m4", x, side * 3.0, y, 0.5)
        vwire(cell, "m4", side * 3.0, y, spine, 0.5)
        hwire(cell, "m4", side * 3.0, side * 4.8, spine, 0.8)

    # tail caps on the flanks beyond the coupling caps, top plates on the source line, bottom
    # plates on the ring
    inner = PAIR_CC + 6.0
    for side in (-1, 1):
        x = -inner - PAIR_CTAIL if side < 0 else inner
        mim(cell, x, 2.0, PAIR_CTAIL, PAIR_CTAIL)
        a, b = sorted((side * (reach + 0.5), side * (reach + 2.0)))
        rect(cell, "m4", a, drawn[0][2]["S"][0], b, drawn[1][2]["S"][1])
        edge = x + PAIR_CTAIL - 0.3 if side < 0 else x + 0.3
        for _, _, bands, _ in drawn:
            cut_array(cell, "via3", 0.2, 0.2, a + 0.09, bands["S"][0] + 0.09, b - 0.09, bands["S"][1] - 0.09)
            c, d = sorted((side * (reach + 0.5), edge))
            rect(cell, "m4", c, bands["S"][0], d, bands["S"][1])
        c, d = sorted((edge, edge - 0.4 * side))
        rect(cell, "m4", c, drawn[0][2]["S"][0], d, drawn[1][2]["S"][1])
        a, b = sorted((side * (inner - 0.5), side * (inner + 0.5)))
        rect(cell, "m3", a, 0.0, b, 2.0)
        a, b = sorted((side * reach, side * (inner + 0.5)))
        rect(cell, "m1", a, 0.0, b, 0.6)
        a, b = sorted((side * reach, side * (reach - 0.4)))
        rect(cell, "m1", a, 0.0, b, 2.4)
        a, b = sorted((side * (inner - 0.4), side * (inner + 0.5)))
        stack(cell, a, 0.0, b, 1.2, "m1", "m3")

    tank_bus(cell, zone[0], cap_y + PAIR_CC + 3.5, sides=(-1, 1))
    label(cell, "m3", "TAIL", -2.5, 0.5)
    label(cell, "m4", "VGB", 2.0, 0.5)
    label(cell, "m1", "VSSA", 0.0, 2.2)
    label(cell, "m5", "TANKP", -TANK_X, cap_y + PAIR_CC + 2.5)
    label(cell, "m5", "TANKN", TANK_X, cap_y + PAIR_CC + 2.5)
    return cell, reach, ring_top


# core

def place(top, cell, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, grid(y))))


EDGE = -72.0


def pair_y(tail_info):
    return tail_info["bar"][3] + 0.5


def core_frame(cell, tail, tail_info, pair, reach, bank, y_bank, top):
    """Tail, pair and bank placed, with the tank buses from the pair to the top edge, the links
    between tail and pair, the shared controls and supply down the left side, and their ports."""
    edge = EDGE
    y_pair = pair_y(tail_info)
    place(cell, tail, 0.0)
    place(cell, pair, y_pair)
    place(cell, bank, y_bank)
    tank_bus(cell, y_pair + 5.5, top, sides=(-1, 1))

    # tail node and gate bias between tail and pair
    rect(cell, "m3", -4.0, tail_info["bar"][1] + 0.5, -1.0, y_pair + 0.5)
    # vgb climbs over the tail on met5, clear of its met4 strap
    tail_track = tail_info["track"]
    tail_vgb = tail_track["VGB"]
    for y in (tail_vgb, y_pair + 1.0):
        stack(cell, 1.2, y - 0.8, 2.8, y + 0.8, "m4", "m5")
    rect(cell, "via3", 1.9, tail_vgb - 0.1, 2.1, tail_vgb + 0.1)
    rect(cell, "m5", 1.2, tail_vgb - 0.8, 2.8, y_pair + 1.8)
    rect(cell, "m1", -reach - 2.5, tail_info["top"] - 0.4, -reach - 1.5, y_pair + 0.6)

    # shared controls and supply down the left side
    bank_track = {name: y_bank + 1.4 + 0.8 * index for index, name in enumerate(
        ["VDDA", "EN", "ENB", "CODE0", "CODE1", "CODE2"])}
    for name, x in (("EN", -67.0), ("ENB", -68.0)):
        hwire(cell, "m3", -40.0, edge, bank_track[name], 0.4)
        hwire(cell, "m3", -38.0, x, tail_track[name], 0.4)
        via(cell, x, bank_track[name], "m2", "m3")
        via(cell, x, tail_track[name], "m2", "m3")
        vwire(cell, "m2", x, tail_track[name], bank_track[name], 0.4)
    hwire(cell, "m3", -40.0, -66.0, bank_track["VDDA"], 0.4)
    via(cell, -66.0, bank_track["VDDA"], "m2", "m3")
    vwire(cell, "m2", -66.0, -2.5, bank_track["VDDA"], 0.4)
    via(cell, -66.0, -2.5, "m2", "m3")
    supply = tail_info["supply"]
    hwire(cell, "m3", -66.0, supply, -2.5, 0.4)
    vwire(cell, "m3", supply, -2.5, 0.2, 0.4)
    via(cell, supply, 0.2, "m1", "m3")
    # the code tracks hop to met4 at the bank's edge, so no single layer collects enough
    # metal over the driver gates to break the antenna ratio
    for index, name in enumerate(("CODE0", "CODE1", "CODE2")):
        x = -40.6 - 0.8 * index
        hwire(cell, "m3", -40.0, x, bank_track[name], 0.4)
        via(cell, x, bank_track[name], "m3", "m4")
        hwire(cell, "m4", x, edge, bank_track[name], 0.4)
    for name in ("IBIAS", "VBN"):
        hwire(cell, "m3", -38.0, edge, tail_track[name], 0.4)

    # ports
    for name in ("EN", "ENB"):
        label(cell, "m3", name, edge, bank_track[name])
    for name in ("CODE0", "CODE1", "CODE2"):
        label(cell, "m4", name, edge, bank_track[name])
    for name in ("IBIAS", "VBN"):
        label(cell, "m3", name, edge, tail_track[name])
    label(cell, "m2", "VDDA", -66.0, 10.0)
    label(cell, "m1", "VSSA", -reach - 2.0, y_pair + 0.3)
    label(cell, "m5", "TANKP", -TANK_X, top - 1.0)
    label(cell, "m5", "TANKN", TANK_X, top - 1.0)


def kinvo_core(var, var_ring, bank, tail, tail_info, pair, reach, pair_top):
    cell = new_cell("kinvo_core")
    edge = EDGE
    y_pair = pair_y(tail_info)
    y_var = grid(y_pair + pair.dbbox().top - var.dbbox().bottom + 1.2) / 1000
    y_bank = grid(y_var + var.dbbox().top + 0.8) / 1000
    place(cell, var, y_var)
    core_frame(cell, tail, tail_info, pair, reach, bank, y_bank, y_bank + bank.dbbox().top)

    # vssa through the rings
    rect(cell, "m1", -reach + 0.5, y_pair + pair_top - 0.4, -reach + 1.5, y_var + var_ring[1] + 0.4)
    rect(cell, "m1", -21.5, y_var + var_ring[3] - 0.3, -20.5, y_bank + 0.6)

    # tuning and varactor bias
    via(cell, -0.5, y_var + 2.5, "m2", "m3")
    hwire(cell, "m3", -0.5, edge, y_var + 2.5, 0.4)
    via(cell, -45.0, y_var - 2.3, "m2", "m3")
    hwire(cell, "m3", -45.0, edge, y_var - 2.3, 0.4)
    label(cell, "m3", "VTUNE", edge, y_var + 2.5)
    label(cell, "m3", "VVARB", edge, y_var - 2.3)
    return cell


def write(gds):
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)


def main():
    kinvo_core(*kinvo_var(), kinvo_bank(), *kinvo_tail(), *kinvo_pair())
    write(GDS)


if __name__ == "__main__":
    main()

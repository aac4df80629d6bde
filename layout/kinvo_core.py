import os

import klayout.db as db

# device sizes, um

VAR_W, VAR_L, VAR_NF = 420, 0.5, 84
VAR_CC = 30
VAR_RES_W, VAR_RES_L = 0.69, 8

BANK_FIXED = 21.76
BANK_UNIT = 11.43
BANK_SWITCH_W, BANK_SWITCH_NF = 100, 20
BANK_GROUND_W, BANK_GROUND_NF = 20, 5
BANK_HEADER_W, BANK_HEADER_L, BANK_HEADER_NF = 20, 0.35, 5
BANK_RES_W = 0.35
BANK_DIVIDER_L = 20
BANK_PLATE_L = 30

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


def mim(cell, x, y, w, l, plate=0.5):
    """A cap_mim_m3_1 with its lower left capm corner at (x, y); the met3 bottom plate
    is left for the caller to extend, the top plate is reached at its upper edge."""
    rect(cell, "capm", x, y, x + w, y + l)
    rect(cell, "m3", x - plate, y - plate, x + w + plate, y + l + plate)

    # Magic counts met4 over met3 inside the capm as wiring, so the top plate is a comb.
    count = max(2, int((w - 0.6) / 3.0) + 1)
    step = (w - 1.0) / (count - 1)
    for index in range(count):
        strip = x + 0.3 + index * step
        rect(cell, "m4", strip, y + 0.3, strip + 0.4, y + l - 0.3)
        cut_array(cell, "via3", 0.2, 0.8, strip + 0.1, y + 0.4, strip + 0.3, y + l - 0.4)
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
    rows = 2
    per_row = VAR_NF // rows
    finger = VAR_W / VAR_NF
    pitch = VAR_L + 0.36
    x0 = -12.0 - per_row * pitch
    row_y = [0.0, finger + 1.2]

    # varactor rows
    for y0 in row_y:
        xs, gate = mos(cell, x0, y0, finger * per_row, VAR_L, per_row, strap=0.5)
        for x in xs:
            via1_column(cell, x, y0 + 0.5, y0 + finger - 0.5)
        rect(cell, "m2", x0 - 0.15, y0 + 0.5, 0, y0 + finger - 0.5)
        rect(cell, "m1", x0 - 1.0, gate[1], gate[2], gate[3])
        stack(cell, x0 - 1.05, gate[1], x0 - 0.45, gate[3], "m1", "m2")
    rect(cell, "m2", -1.0, row_y[0] + 0.5, 0, row_y[-1] + finger - 0.5)
    top = row_y[-1] + finger + 0.13 + 0.33
    ring_box = (x0 - 1.9, -1.0, xs[-1] + 1.2, top + 1.0)
    ring(cell, *ring_box)
    rect(cell, "m2", x0 - 1.05, row_y[0] + finger, x0 - 0.45, top + 2.5)

    # coupling cap, top plate on the gate
    capm_y = ring_box[3] + 3.0
    capm_x = ring_box[0]
    mim(cell, capm_x, capm_y, VAR_CC, VAR_CC)
    rect(cell, "m3", capm_x + VAR_CC, capm_y + 2, -TANK_X + TANK_W / 2, capm_y + VAR_CC - 2)
    tank_drop(cell, capm_y + 2, capm_y + VAR_CC - 2)
    stack(cell, x0 - 1.2, top + 1.3, x0 - 0.2, top + 2.5, "m2", "m4")
    rect(cell, "m4", x0 - 1.5, top + 1.3, x0 - 0.2, capm_y + 1.5)

    # gate resistor, bias end at the bottom
    rx = ring_box[0] - 1.5
    ends = resistor(cell, rx, 4.0, VAR_RES_W, VAR_RES_L)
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


def bank_caps_half():
    cell = new_cell("kinvo_bank_caps")
    unit, fixed = BANK_UNIT, BANK_FIXED
    col1 = -12.0 - unit
    col2 = col1 - 1.2 - unit
    rows = [3.0]
    rows.append(rows[0] + unit + 2.5)
    rows.append(rows[1] + unit + 2.5)
    rows.append(rows[2] + unit + 1.2)
    top = rows[3] + unit
    lines = [-38.6, -37.8, -37.0]

    # switched units, one plate per bit
    slots = [[(col1, rows[0])], [(col1, rows[1]), (col2, rows[1])],
             [(col1, rows[2]), (col2, rows[2]), (col1, rows[3]), (col2, rows[3])]]
    for bit, units in enumerate(slots):
        for x, y in units:
            mim(cell, x, y, unit, unit, plate=0.6)
            hwire(cell, "m4", x + 0.3, -4.5, y + unit - 0.7, 0.8)
        low = min(y for x, y in units)
        rect(cell, "m3", min(x for x, y in units), low - 0.6, col1 + unit, max(y for x, y in units) + unit)
        rect(cell, "m3", lines[0] - 0.3, low + 1.0, col1, low + 3.0)
        via(cell, lines[bit], low + 2.0, "m2", "m3")
        vwire(cell, "m2", lines[bit], low + 2.0, -1.0, 0.4)
        via(cell, lines[bit], -1.0, "m2", "m3")

    # fixed caps, plate on vssa
    fx = col2 - 4.5 - fixed
    for y in (3.0, 3.0 + fixed + 1.2):
        mim(cell, fx, y, fixed, fixed, plate=0.6)
        hwire(cell, "m4", fx + 0.3, -4.5, y + fixed - 0.7, 0.8)
    rect(cell, "m3", fx - 0.6, 0.4, fx + fixed + 0.6, 3.0 + 2 * fixed + 1.2)
    stack(cell, fx, 0.4, fx + 2.0, 2.0, "m2", "m3")
    rect(cell, "m2", fx, -3.0, fx + 2.0, 2.0)

    # top plates to the bus
    stack(cell, -TANK_X - TANK_W / 2 + 0.5, 1.0, -TANK_X + TANK_W / 2 - 0.5, top, "m4", "m5")
    return cell, top, lines, fx


def switch_row(cell, bit, y0, lines, risers):
    scale = 2 ** bit
    pitch = 0.15 + 0.36
    nf_s, nf_g = BANK_SWITCH_NF * scale, BANK_GROUND_NF * scale
    finger_s, finger_g = BANK_SWITCH_W / BANK_SWITCH_NF, BANK_GROUND_W / BANK_GROUND_NF
    xs0 = -nf_s * pitch / 2
    left0 = xs0 - 1.6 - nf_g * pitch
    right0 = xs0 + nf_s * pitch + 1.6
    switch, gate_s = mos(cell, xs0, y0, finger_s * nf_s, 0.15, nf_s, strap=0.5)
    left, gate_l = mos(cell, left0, y0, finger_g * nf_g, 0.15, nf_g, strap=1.5)
    right, gate_r = mos(cell, right0, y0, finger_g * nf_g, 0.15, nf_g, strap=1.5)
    rect(cell, "m1", gate_l[0], gate_s[1], gate_r[2], gate_s[3])

    # bands: lower carries the p plate, upper the n plate
    low, high = (y0 + 0.3, y0 + 1.8), (y0 + 2.2, y0 + 3.7)
    for index, x in enumerate(left):
        via1_column(cell, x, *(low if index % 2 else high))
    for index, x in enumerate(switch):
        via1_column(cell, x, *(high if index % 2 else low))
    for index, x in enumerate(right):
        via1_column(cell, x, *(high if index % 2 else low))
    rect(cell, "m2", -38.9, low[0], switch[-1] + 0.2, low[1])
    rect(cell, "m2", switch[0] - 0.2, high[0], 38.9, high[1])
    rect(cell, "m2", -41.2, high[0], left[-1] + 0.2, high[1])
    rect(cell, "m2", right[0] - 0.2, low[0], 41.2, low[1])
    stack(cell, -41.2, high[0], -40.8, high[1], "m1", "m2")
    stack(cell, 40.8, low[0], 41.2, low[1], "m1", "m2")
    mid_low, mid_high = sum(low) / 2, sum(high) / 2
    via(cell, lines[bit], mid_low, "m2", "m3")
    via(cell, risers[bit], mid_low, "m2", "m3")
    via(cell, -lines[bit], mid_high, "m2", "m3")
    via(cell, -risers[bit], mid_high, "m2", "m3")
    return gate_s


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


def kinvo_bank():
    caps, caps_top, lines, fixed_x = bank_caps_half()
    cell = new_cell("kinvo_bank")
    risers = [-36.0, -35.2, -34.4]
    track = {name: 1.4 + 0.8 * index for index, name in enumerate(
        ["VDDA", "EN", "ENB", "CODE0", "CODE1", "CODE2", "onb", "offb0", "offb1", "offb2",
         "top0", "top1", "top2", "bias0", "bias1", "bias2"])}
    edge = -40.0
    spans = {}

    def drop(x, y, net):
        stub(cell, x, y, track[net])
        spans.setdefault(net, []).append(x)

    # switch rows inside one ring
    ring_box = (-41.2, 40.0, 41.2, 62.2)
    ring(cell, *ring_box)
    straps = {}
    for bit, y0 in ((2, 41.5), (1, 48.5), (0, 55.5)):
        straps[bit] = switch_row(cell, bit, y0, lines, risers)
        for side in (-1, 1):
            vwire(cell, "m3", side * abs(lines[bit]), y0 + 1.05 if side < 0 else y0 + 2.95, 64.5 - 1.0, 0.4)

    # unit and fixed caps
    caps_y = 64.5
    cell.insert(db.CellInstArray(caps.cell_index(), db.Trans(0, grid(caps_y))))
    cell.insert(db.CellInstArray(caps.cell_index(), db.Trans(db.Trans.M90, 0, grid(caps_y))))
    for side in (-1, 1):
        a, b = (fixed_x, fixed_x + 2.0) if side < 0 else (-fixed_x - 2.0, -fixed_x)
        rect(cell, "m2", a, caps_y - 3.0, b, ring_box[3])
        rect(cell, "m2", min(a, side * 40.2), ring_box[3] - 0.7, max(b, side * 40.2), ring_box[3])
        stack(cell, min(side * 41.2, side * 40.2), ring_box[3] - 0.4, max(side * 41.2, side * 40.2), ring_box[3], "m1", "m2")

    # plate resistors, bias end on the channel
    base = 19.0
    jogs = [37.0, 37.8, 38.6]
    columns = [-33.0, -31.0, -30.0]
    for bit in range(3):
        length = BANK_PLATE_L / 2 ** bit
        count = max(1, int(round(length / 15.0)))
        for side in (-1, 1):
            start = columns[bit] if side < 0 else -columns[bit] - (count - 1)
            plate, bias = chain(cell, start, base, count, length / count, flip=True)
            if side > 0 and count % 2 == 0:
                plate, bias = bias, plate
            px, py = centre(plate)
            via(cell, px, py, "m1", "m3")
            vwire(cell, "m3", px, py, jogs[bit], 0.4)
            hwire(cell, "m3", side * abs(risers[bit]), px, jogs[bit], 0.4)
            vwire(cell, "m3", side * abs(risers[bit]), jogs[bit], 41.5 + 7.0 * (2 - bit) + (1.05 if side < 0 else 2.95), 0.4)
            bx, by = centre(bias)
            via(cell, bx, by, "m1", "m2")
            drop(bx, by, f"bias{bit}")

    # one rpm over each resistor array, so no notch is left between columns of unequal length
    rect(cell, "rpm", -33.635, base - 2.36, -1.365, base + 15 + 2.36)
    rect(cell, "rpm", 29.365, base - 2.36, 33.635, base + 15 + 2.36)

    # divider chains: top, then bias, then vssa at the far end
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
    rect(cell, "m1", -41.2, 0.0, 60.0, 0.6)
    rect(cell, "m1", -41.2, 0.0, -40.8, ring_box[1] + 0.4)

    # code drivers
    row_x, row_y = 1.0, 16.0
    order = ["tapvpwrvgnd_1"]
    for bit in range(3):
        order += ["nand2_1", "inv_2" if bit < 2 else "inv_4", "or2_1"]
    order.append("tapvpwrvgnd_1")
    x = row_x
    places = []
    for name in order:
        cell.insert(db.CellInstArray(kit_cell(name).cell_index(), db.Trans(grid(x), grid(row_y))))
        places.append((name, x))
        x += PINS[name][0]
    row_end = x
    drivers = [places[1 + 3 * bit: 4 + 3 * bit] for bit in range(3)]
    for bit, ((_, nand), (inverter, inv), (_, orx)) in enumerate(drivers):
        pins = {
            "nandA": (nand + PINS["nand2_1"][1]["A"][0], PINS["nand2_1"][1]["A"][1], f"CODE{bit}"),
            "nandB": (nand + PINS["nand2_1"][1]["B"][0], PINS["nand2_1"][1]["B"][1], "EN"),
            "nandY": (nand + PINS["nand2_1"][1]["Y"][0], PINS["nand2_1"][1]["Y"][1], "onb"),
            "invA": (inv + PINS[inverter][1]["A"][0], PINS[inverter][1]["A"][1], "onb"),
            "orA": (orx + PINS["or2_1"][1]["A"][0], PINS["or2_1"][1]["A"][1], f"CODE{bit}"),
            "orB": (orx + PINS["or2_1"][1]["B"][0], PINS["or2_1"][1]["B"][1], "ENB"),
            "orX": (orx + PINS["or2_1"][1]["X"][0], PINS["or2_1"][1]["X"][1], f"offb{bit}"),
        }
        for px, py, net in pins.values():
            pin(cell, px, row_y + py)
            stub(cell, px, row_y + py, track[net])
            spans.setdefault(net if net != "onb" else f"onb{bit}", []).append(px)

        # the inverter output climbs on met4 to its switch row
        ox = inv + PINS[inverter][1]["Y"][0]
        oy = row_y + PINS[inverter][1]["Y"][1]
        pin(cell, ox, oy)
        via(cell, ox, oy, "m2", "m4")
        gate = straps[bit]
        gy = (gate[1] + gate[3]) / 2
        vwire(cell, "m4", ox, oy, gy, 0.5)
        via(cell, ox, gy, "m1", "m4")

    # supplies of the row, through the tap cells
    vx = row_x + 0.23
    via(cell, vx, row_y + 2.72, "m1", "m2")
    stub(cell, vx, row_y + 2.72, track["VDDA"])
    spans.setdefault("VDDA", []).append(vx)
    gx = row_end - 0.23
    via(cell, gx, row_y, "m1", "m2")
    vwire(cell, "m2", gx, row_y, 0.3, 0.26)
    via(cell, gx, 0.3, "m1", "m2")

    # off-plate headers in their own well, one row per bit
    well = (39.5, 15.0, 60.0, 35.5)
    ring(cell, *well, kind="n")
    finger = BANK_HEADER_W / BANK_HEADER_NF
    x0 = 42.0
    for bit in range(3):
        y0 = 16.5 + 6.2 * bit
        low, high = (y0 + 0.3, y0 + 1.8), (y0 + 2.2, y0 + 3.7)
        rect(cell, "m2", well[0], low[0], well[2], low[1])
        stack(cell, well[0], low[0], well[0] + 0.4, low[1], "m1", "m2")
        stack(cell, well[2] - 0.4, low[0], well[2], low[1], "m1", "m2")
        nf = BANK_HEADER_NF * 2 ** bit
        strips, gate = mos(cell, x0, y0, finger * nf, BANK_HEADER_L, nf, kind="p", strap=0.5)
        for index, x in enumerate(strips):
            via1_column(cell, x, *(high if index % 2 else low))
        dx = x0 - 0.8 * (bit + 1)
        rect(cell, "m2", dx - 0.2, high[0], strips[1::2][-1] + 0.2, high[1])
        via(cell, dx, sum(high) / 2, "m2", "m3")
        vwire(cell, "m3", dx, sum(high) / 2, well[1] - 0.8, 0.4)
        via(cell, dx, well[1] - 0.8, "m2", "m3")
        drop(dx, well[1] - 0.8, f"top{bit}")
        gx = 57.0 + 0.8 * bit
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

    tank_bus(cell, 0.0, caps_y + caps_top, sides=(-1, 1))
    for name in ["VDDA", "EN", "ENB", "CODE0", "CODE1", "CODE2"]:
        label(cell, "m3", name, edge, track[name])
    label(cell, "m1", "VSSA", -30.0, 0.3)
    label(cell, "m5", "TANKP", -TANK_X, caps_y + caps_top - 2.0)
    label(cell, "m5", "TANKN", TANK_X, caps_y + caps_top - 2.0)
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
        strips_m, gate_m = mos(cell, x0m, ym, w, l, nf, strap=0.5)
        strips_c, gate_c = mos(cell, x0c, yc, wc, lc, nfc, kind="nlvt", strap=0.5)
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

def kinvo_pair():
    cell = new_cell("kinvo_pair")
    finger = PAIR_W / PAIR_NF
    pitch = PAIR_L + 0.36
    big, small = (PAIR_NF + 1) // 2, PAIR_NF // 2
    y0 = 4.0
    low, high = (y0 + 0.3, y0 + 1.55), (y0 + 1.9, y0 + finger - 0.3)
    bus_left, bus_right = -TANK_X - TANK_W / 2, -TANK_X + TANK_W / 2

    # one row, A B B A, A on tankp and gatep, a dummy gate at each island end
    b1 = -1.1 - small * pitch
    a1 = b1 - 2.2 - big * pitch
    b2 = 1.1
    a2 = b2 + big * pitch + 2.2
    islands = {}
    for name, x0, count in (("a1", a1, big), ("b1", b1, small), ("b2", b2, big), ("a2", a2, small)):
        strips, gate = mos(cell, x0, y0, finger * count, PAIR_L, count, strap=0.5, split=(low, high), dummy=2.4)
        for index, x in enumerate(strips):
            via1_column(cell, x, *(high if index % 2 else low))
        islands[name] = (strips, gate)
    reach = 2.25 - a1
    ring(cell, -reach, 2.0, reach, 9.8)
    rect(cell, "m2", -reach - 2.0, low[0], reach + 2.0, low[1])
    for name in ("a1", "a2"):
        strips = islands[name][0]
        rect(cell, "m2", strips[0] - 0.2, high[0], strips[-1] + 0.2, high[1])
    rect(cell, "m2", islands["b1"][0][0] - 0.2, high[0], islands["b2"][0][-1] + 0.2, high[1])
    rect(cell, "m1", islands["b1"][1][0], islands["b1"][1][1], islands["b2"][1][2], islands["b1"][1][3])

    # drains to the buses
    # the bands are too low for via4, so each drain climbs to met4 first
    stack(cell, -bus_right, high[0], -bus_left, high[1], "m2", "m4")
    stack(cell, -bus_right + 0.2, high[0], -bus_left - 0.2, 8.6, "m4", "m5")
    a1_strips = islands["a1"][0]
    stack(cell, a1_strips[-1] - 2.0, high[0], a1_strips[-1], high[1], "m2", "m4")
    rect(cell, "m4", a1_strips[-1] - 2.0, high[0], bus_right, high[1])
    stack(cell, bus_left + 0.2, high[0], bus_right - 0.2, 8.6, "m4", "m5")
    a2_strips = islands["a2"][0]
    stack(cell, a2_strips[0], high[0], a2_strips[0] + 2.0, high[1], "m2", "m4")
    rect(cell, "m4", a2_strips[0], high[0], a2_strips[0] + 1.0, 11.4)
    rect(cell, "m4", bus_left, 10.2, a2_strips[0] + 1.0, 11.4)
    stack(cell, bus_left + 0.2, 9.8, bus_right - 0.2, 11.4, "m4", "m5")

    # gate lines: gatep on met2 across, gaten on met3 from the middle
    for name, x in (("a1", a1 + 0.5), ("a2", islands["a2"][0][-1] - 0.5)):
        gate = islands[name][1]
        via(cell, x, (gate[1] + gate[3]) / 2, "m1", "m2")
        vwire(cell, "m2", x, (gate[1] + gate[3]) / 2, 10.5, 0.4)
    hwire(cell, "m2", a1 + 0.5, islands["a2"][0][-1] - 0.5, 10.5, 0.5)
    gate = islands["b1"][1]
    via(cell, 0.0, (gate[1] + gate[3]) / 2, "m1", "m3")
    vwire(cell, "m3", 0.0, (gate[1] + gate[3]) / 2, 12.2, 0.4)
    hwire(cell, "m3", 0.0, -4.5, 12.2, 0.4)

    # gate coupling caps, each under the bus of its bottom plate
    cap_y = 14.0
    for side in (-1, 1):
        x = -4.0 - PAIR_CC if side < 0 else 4.0
        mim(cell, x, cap_y, PAIR_CC, PAIR_CC)
        rect(cell, "m3", x - 0.5, cap_y + PAIR_CC, x + PAIR_CC + 0.5, cap_y + PAIR_CC + 3.5)
        a, b = sorted((side * (TANK_X - TANK_W / 2 + 0.5), side * (TANK_X + TANK_W / 2 - 0.5)))
        stack(cell, a, cap_y + PAIR_CC + 1.5, b, cap_y + PAIR_CC + 3.5, "m3", "m5")
        strip = x + PAIR_CC - 0.7
        if side < 0:
            rect(cell, "m4", strip, 11.95, strip + 0.4, cap_y + 1.0)
            via(cell, strip + 0.2, 12.2, "m3", "m4")
        else:
            rect(cell, "m4", strip, 10.3, strip + 0.4, cap_y + 1.0)
            via(cell, strip + 0.2, 10.5, "m2", "m4")

    # gate resistors, bias ends joined at the bottom
    res_y = cap_y + 2.1
    tops = []
    for side in (-1, 1):
        ends = resistor(cell, side * 2.0, res_y, PAIR_RES_W, PAIR_RES_L)
        tops.append(centre(ends[1]))
        bottom = ends[0]
    rect(cell, "m1", -2.0 - 0.125, bottom[1], 2.0 + 0.125, bottom[1] + 0.5)
    via(cell, 2.0, bottom[1] + 0.3, "m1", "m3")
    vwire(cell, "m3", 2.0, 0.0, bottom[1] + 0.3, 0.4)
    spine = cap_y + PAIR_CC - 0.7
    for (x, y), side in zip(tops, (-1, 1)):
        via(cell, x, y, "m1", "m4")
        hwire(cell, "m4", x, side * 3.0, y, 0.5)
        vwire(cell, "m4", side * 3.0, y, spine, 0.5)
        hwire(cell, "m4", side * 3.0, side * 4.8, spine, 0.8)

    # tail caps on the flanks, top plates on the source line, bottom plates on the ring
    for side in (-1, 1):
        x = -(reach + 3.5) - PAIR_CTAIL if side < 0 else reach + 3.5
        mim(cell, x, 2.0, PAIR_CTAIL, PAIR_CTAIL)
        a, b = sorted((side * (reach + 0.5), side * (reach + 2.0)))
        stack(cell, a, low[0], b, low[1], "m2", "m4")
        edge = x + PAIR_CTAIL - 0.3 if side < 0 else x + 0.3
        c, d = sorted((side * (reach + 0.5), edge))
        rect(cell, "m4", c, low[0], d, low[1])
        c, d = sorted((edge, edge - 0.4 * side))
        rect(cell, "m4", c, low[0], d, 2.5)
        a, b = sorted((side * (reach + 3.0), side * (reach + 4.0)))
        rect(cell, "m3", a, 0.0, b, 2.0)
        a, b = sorted((side * reach, side * (reach + 4.0)))
        rect(cell, "m1", a, 0.0, b, 0.6)
        a, b = sorted((side * reach, side * (reach - 0.4)))
        rect(cell, "m1", a, 0.0, b, 2.4)
        a, b = sorted((side * (reach + 3.1), side * (reach + 4.0)))
        stack(cell, a, 0.0, b, 1.2, "m1", "m3")

    # tail node and bias down to the tail below
    stack(cell, -4.0, low[0], -1.0, low[1], "m2", "m3")
    rect(cell, "m3", -4.0, 0.0, -1.0, low[1])
    tank_bus(cell, 5.5, cap_y + PAIR_CC + 3.5, sides=(-1, 1))
    label(cell, "m3", "TAIL", -2.5, 0.5)
    label(cell, "m3", "VGB", 2.0, 0.3)
    label(cell, "m1", "VSSA", 0.0, 2.2)
    label(cell, "m5", "TANKP", -TANK_X, cap_y + PAIR_CC + 2.5)
    label(cell, "m5", "TANKN", TANK_X, cap_y + PAIR_CC + 2.5)
    return cell, reach


# core

def place(top, cell, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, grid(y))))


def kinvo_core(var, var_ring, bank, tail, tail_info, pair, reach):
    cell = new_cell("kinvo_core")
    edge = -72.0
    y_pair = tail_info["bar"][3] + 0.5
    y_var = grid(y_pair + pair.dbbox().top - var.dbbox().bottom + 1.2) / 1000
    y_bank = grid(y_var + var.dbbox().top + 0.8) / 1000
    place(cell, tail, 0.0)
    place(cell, pair, y_pair)
    place(cell, var, y_var)
    place(cell, bank, y_bank)
    top = y_bank + bank.dbbox().top
    tank_bus(cell, y_pair + 5.5, top, sides=(-1, 1))

    # tail node and gate bias between tail and pair
    rect(cell, "m3", -4.0, tail_info["bar"][1] + 0.5, -1.0, y_pair + 0.5)
    # vgb climbs over the tail on met5, clear of its met4 strap
    tail_track = tail_info["track"]
    tail_vgb = tail_track["VGB"]
    for y in (tail_vgb, y_pair + 1.0):
        rect(cell, "via3", 1.9, y - 0.1, 2.1, y + 0.1)
        stack(cell, 1.2, y - 0.8, 2.8, y + 0.8, "m4", "m5")
    rect(cell, "m5", 1.2, tail_vgb - 0.8, 2.8, y_pair + 1.8)

    # vssa through the rings
    rect(cell, "m1", -reach - 2.5, tail_info["top"] - 0.4, -reach - 1.5, y_pair + 0.6)
    rect(cell, "m1", -reach + 0.5, y_pair + 9.4, -reach + 1.5, y_var + var_ring[1] + 0.4)
    rect(cell, "m1", -21.5, y_var + var_ring[3] - 0.3, -20.5, y_bank + 0.6)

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
    for name in ("CODE0", "CODE1", "CODE2"):
        hwire(cell, "m3", -40.0, edge, bank_track[name], 0.4)
    for name in ("IBIAS", "VBN"):
        hwire(cell, "m3", -38.0, edge, tail_track[name], 0.4)

    # tuning and varactor bias
    via(cell, -0.5, y_var + 2.5, "m2", "m3")
    hwire(cell, "m3", -0.5, edge, y_var + 2.5, 0.4)
    via(cell, -45.0, y_var - 2.3, "m2", "m3")
    hwire(cell, "m3", -45.0, edge, y_var - 2.3, 0.4)

    # ports
    for name in ("EN", "ENB", "CODE0", "CODE1", "CODE2"):
        label(cell, "m3", name, edge, bank_track[name])
    for name in ("IBIAS", "VBN"):
        label(cell, "m3", name, edge, tail_track[name])
    label(cell, "m3", "VTUNE", edge, y_var + 2.5)
    label(cell, "m3", "VVARB", edge, y_var - 2.3)
    label(cell, "m2", "VDDA", -66.0, 10.0)
    label(cell, "m1", "VSSA", -reach - 2.0, y_pair + 0.3)
    label(cell, "m5", "TANKP", -TANK_X, top - 1.0)
    label(cell, "m5", "TANKN", TANK_X, top - 1.0)
    return cell


def main():
    kinvo_core(*kinvo_var(), kinvo_bank(), *kinvo_tail(), *kinvo_pair())
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)


if __name__ == "__main__":
    main()

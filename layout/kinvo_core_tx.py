from kinvo_core import (BANK_SPINE, EDGE, core_frame, grid, hwire, kinvo_bank, kinvo_pair,
                        kinvo_tail, label, pair_y, place, rect, new_cell, write)
from kinvo_var_tx import kinvo_var_tx

GDS = "build/layout/kinvo_core_tx.gds"


def kinvo_core_tx(var, var_info, bank, tail, tail_info, pair, reach, pair_top):
    """The bank straight above the pair and the varactor above the bank, so the varactor's
    ports leave at the top edge beside the tank's."""
    cell = new_cell("kinvo_core_tx")
    y_pair = pair_y(tail_info)
    y_bank = grid(y_pair + pair.dbbox().top - bank.dbbox().bottom + 1.2) / 1000
    y_var = grid(y_bank + bank.dbbox().top - var.dbbox().bottom + 2.0) / 1000
    place(cell, var, y_var)
    top = y_var + var.dbbox().top
    core_frame(cell, tail, tail_info, pair, reach, bank, y_bank, top)

    # vssa from the pair's ring to the bank, and from the bank's spines to the varactor's ring
    ring = var_info["ring"]
    rect(cell, "m1", -reach + 0.5, y_pair + pair_top - 0.4, -reach + 1.5, y_bank + 0.6)
    for side in (-1, 1):
        a, b = sorted((side * (BANK_SPINE - 0.5), side * (BANK_SPINE + 0.5)))
        rect(cell, "m1", a, y_bank, b, y_var + ring[1] + 0.4)

    # The secondary's leads cross the varactor from the top edge to the bank on met5 alone, so
    # they take the whole channel between the varactor's halves and stay far above its met3.
    for side in (-1, 1):
        a, b = sorted((side * 0.8, side * (-var_info["lead"] - 1.6)))
        rect(cell, "m5", a, y_bank + bank.dbbox().top, b, top)

    # tuning input out to the left edge under the varactor
    vtune = y_var + var_info["vtune"]
    hwire(cell, "m3", 0.0, EDGE, vtune, 0.4)
    label(cell, "m3", "VTUNE", EDGE, vtune)

    # the primary's ports beside the tank's at the top edge
    plane = var_info["plane"]
    port = (plane[0] + plane[2]) / 2
    label(cell, "m5", "VARP", port, top - 1.0)
    label(cell, "m5", "VARN", -port, top - 1.0)
    return cell


def main():
    kinvo_core_tx(*kinvo_var_tx(), kinvo_bank(), *kinvo_tail(), *kinvo_pair())
    write(GDS)


if __name__ == "__main__":
    main()

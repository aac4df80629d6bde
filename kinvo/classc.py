"""Command bench classc: tank amplitude of the core with and without its tail capacitors.

The tail capacitors are found in the netlist that signoff simulates, so the
same bench serves the schematic and the extracted core, whose devices are
renumbered.
"""

import sys

from kinvo import measure
from kinvo.benches import classc
from kinvo import deck
from kinvo.deck import command_main, on_variant, run
from kinvo.search import analog, params

MIM = "sky130_fd_pr__cap_mim_m3_1"


def statements(text):
    """SPICE statements with continuation lines joined, comments dropped, in lower case."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """Ports and instances of every subcircuit: {name: (ports, [(instance, nodes, model)])}."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            current[1].append((words[0], plain[:-1], plain[-1]))
    return found


def tail_capacitors(text, top="kinvo_core", nets=("tail", "vssa")):
    """Paths below top of the MIMs that join top's nets, for ngspice's alter."""
    cells = subcircuits(text)
    if top not in cells:
        raise measure.MeasureError(f"no subcircuit {top} in the netlist")
    found = []

    def walk(cell, path, mapping):
        for instance, nodes, model in cells[cell][1]:
            resolved = [mapping.get(node, f"{path}.{node}" if path else node) for node in nodes]
            if model == MIM and sorted(resolved) == sorted(nets):
                found.append(f"{path}.{instance}".lstrip("."))
            elif model in cells:
                ports = cells[model][0]
                walk(model, f"{path}.{instance}", dict(zip(ports, resolved)))

    walk(top, "", {port: port for port in cells[top][0]})
    if not found:
        raise measure.MeasureError(f"no {MIM} between {' and '.join(nets)} in {top}")
    return found


def run_classc(corner, stop=120e-9, step=9.7e-12):
    """Amplitudes with and without the tail capacitors. No frequency is judged, so the step is
    9.7 ps, 43 points a cycle."""
    with open(corner.netlist) as handle:
        capacitors = tail_capacitors(handle.read(), deck.DESIGN.core)
    cut = "\n".join(f"alter @c.xdut.xcore.{path}.c1[capacitance] = 1e-18" for path in capacitors)
    body = "\n".join([params(4), analog(corner)])
    control = f"""
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) i(vmeas_vdda)
tran 1p {stop} 0 {step}
let vdiff = v(tankp) - v(tankn)
wrdata classc_with.dat vdiff i(vmeas_vdda)
{cut}
tran 1p {stop} 0 {step}
let vdiff = v(tankp) - v(tankn)
wrdata classc_without.dat vdiff i(vmeas_vdda)
"""
    folder = run(corner, "classc", body, control)
    figures = classc(folder)
    figures["tail_capacitors"] = len(capacitors)
    return figures


BENCHES = {"classc": run_classc, "classc_tx": on_variant(run_classc)}

if __name__ == "__main__":
    sys.exit(command_main(BENCHES, sys.argv))

"""Merge the parallel fingers of Magic's extraction of kinvo_core.

Magic extracts every finger as its own transistor, about six times the devices
of the schematic, and ngspice's time goes with the device count. Fingers of
one width that share gate, body, model and length and join the same two
diffusion nets become one finger with m = N. The kit's own mult = N scales
the mismatch of that instance as for N fingers. The per-finger areas and
perimeters are the means over the fingers, so each net keeps its junction
area. A wider finger or an nf = 2 instance would move the device to another
bin of the kit's model, which is why the width stays per finger. Capacitors,
resistors and MIMs pass through unchanged.

usage: merge_fingers.py EXTRACTED MERGED
"""

import sys
from collections import OrderedDict

MOS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
SCALE = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    text = text.lower()
    for suffix, scale in SCALE.items():
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scale
    return float(text)


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and words[5].startswith(MOS)):
            if words and words[0].lower() == ".ends":
                out.extend(written(groups))
                groups.clear()
            out.append(line)
            continue
        name, drain, gate, source, body, model = words[:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if number(values.get("nf", "1")) != 1 or "m" in values or "mult" in values:
            raise SystemExit(f"merge_fingers: {name} is not a single finger")
        key = (model, gate, body, frozenset((drain, source)), values["l"], values["w"])
        group = groups.setdefault(key, {"line": line, "name": name, "drain": drain, "source": source,
                                        "count": 0, "area": {}, "perimeter": {}})
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + number(values.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(values.get(perimeter, "0"))
    if groups:
        raise SystemExit("merge_fingers: transistors after the last .ends")
    return out


def written(groups):
    for (model, gate, body, _, length, width), group in groups.items():
        count = group["count"]
        if count == 1:
            yield group["line"]
            continue
        drain, source = group["drain"], group["source"]
        share = 2 * count if drain == source else count
        ad, as_ = group["area"][drain] / share, group["area"][source] / share
        pd, ps = group["perimeter"][drain] / share, group["perimeter"][source] / share
        yield (f"{group['name']} {drain} {gate} {source} {body} {model} ad={ad:.6g} pd={pd:.6g} "
               f"as={as_:.6g} ps={ps:.6g} w={width} l={length} m={count} mult={count}")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        print("merge_fingers: continuation lines are not expected in Magic's netlist", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merge(lines)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

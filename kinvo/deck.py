"""Decks of the command benches: the kit header and cells from signoff, the
levels above the leaf blocks, the bench circuit and its control section."""

import os
import re
import subprocess
import sys
from pathlib import Path

from kinvo.measure import MeasureError, print_figures

ROOT = Path(__file__).resolve().parent.parent
BENCH_PARTS = ("spice/ibias_src.sp",)
BOLTZMANN = 1.380649e-23


class Design:
    """The levels above the leaf blocks, the bench files and the top instance of one design.
    The core comes from signoff as a cell, extracted or schematic; a copy pasted here would
    replace it."""

    def __init__(self, core, suffix, levels, top, vvarb_track):
        self.core = core
        self.suffix = suffix
        self.levels = levels
        self.top = top
        # the rejection of VDDA that the VVARB source must reach
        self.vvarb_track = vvarb_track

    def bench(self, name):
        return ROOT / "benches" / f"{name}{self.suffix}.sp"


BASE = Design("kinvo_core", "", ("spice/kinvo_analog.sp", "spice/kinvo.sp"),
              "xdut vdda 0 vddd en clk_ref ibias vvarb vtune code0 code1 code2 tankp tankn ckp ckn ready timeout kinvo", 0.2)
TX = Design("kinvo_core_tx", "_tx", ("spice/kinvo_analog_tx.sp", "spice/kinvo_tx.sp"),
            "xdut vdda 0 vddd en clk_ref ibias vtune code0 code1 code2 tankp tankn varp varn ckp ckn ready timeout kinvo_tx", 0.1)
# the transformer variant's benches switch this before they build a deck
DESIGN = BASE


class Corner:
    """The corner and sample that signoff runs this command for."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = Path(environ["SIGNOFF_DIR"])
            # empty in a run without mismatch
            self.seed = int(environ["SIGNOFF_SEED"] or 0)
        except (KeyError, ValueError) as error:
            raise MeasureError(f"not run by signoff: {error}") from error
        try:
            self.mismatch = "MC_MM_SWITCH=1" in Path(self.header).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read the header: {error}") from error

    @property
    def kelvin(self):
        return self.temp + 273.15


def on_variant(bench):
    """The bench, run on the transformer variant."""
    def variant_bench(corner):
        global DESIGN
        DESIGN = TX
        return bench(corner)
    return variant_bench


def levels(names=None):
    """The level files' text, with their includes of project files written out."""
    def expand(text):
        text = re.sub(r"\$ROOT\b", str(ROOT), text)
        return re.sub(r"(?im)^\.include\s+(\S+)$",
                      lambda found: expand(Path(found.group(1)).read_text())
                      if found.group(1).startswith(str(ROOT)) else found.group(0), text)

    names = DESIGN.levels if names is None else names
    return "\n".join(expand((ROOT / name).read_text()) for name in names + BENCH_PARTS)


def tank_noise(corner, rp_ohm, step):
    """Sigma of a white current whose density across the tank is 4kT/Rp, sampled every step."""
    density = 4 * BOLTZMANN * corner.kelvin / rp_ohm
    return (density / (2 * step)) ** 0.5


def tran_until(event, limit, tail, step, mark):
    """Control lines of a transient that stops once EVENT holds (or at LIMIT) and then runs
    TAIL seconds more; the vector MARK holds the time at which the event stopped it."""
    return f"""stop when {event}
stop when time > {limit}
tran 1p {limit + tail} 0 {step}
let {mark} = time[length(time) - 1]
if {mark} < {limit * 0.999}
  delete all
  let tend = {mark} + {tail}
  stop when time > $&tend
  resume
end"""


def run(corner, name, body, control, above=None):
    """Write NAME.sp in the run folder, simulate it and return the folder."""
    text = "\n".join([
        f"kinvo {name} at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        levels(above),
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        "",
    ])
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=corner.folder, capture_output=True, text=True,
    )
    log = corner.folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    fatal = [line for line in (result.stdout + result.stderr).splitlines()
             if re.search(r"(?i)\berror\b|failed|singular|timestep too small", line)]
    if result.returncode != 0 or fatal:
        raise MeasureError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(fatal[:3])}")
    return corner.folder


def command_main(benches, argv):
    """Entry of a command bench: run benches[argv[1]] at signoff's corner and print its figures."""
    names = "|".join(benches)
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m kinvo.{Path(argv[0]).stem} {{{names}}}", file=sys.stderr)
        return 2
    try:
        print_figures(benches[argv[1]](Corner()))
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0

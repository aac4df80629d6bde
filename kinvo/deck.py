"""Decks of the command benches: the kit header and cells from signoff, the
levels above the leaf blocks, the bench circuit and its control section."""

import os
import re
import subprocess
import sys
from pathlib import Path

from kinvo.measure import MeasureError, print_figures

ROOT = Path(__file__).resolve().parent.parent
# kinvo_core comes from signoff as a cell, extracted or schematic; a copy pasted here would replace it
LEVELS = ("spice/kinvo_analog.sp", "spice/kinvo.sp")
LEVELS_TX = ("spice/kinvo_analog_tx.sp",)
BENCH_PARTS = ("spice/ibias_src.sp",)
BOLTZMANN = 1.380649e-23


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


def levels(names=LEVELS):
    text = "\n".join((ROOT / name).read_text() for name in names + BENCH_PARTS)
    return re.sub(r"\$ROOT\b", str(ROOT), text)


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


def run(corner, name, body, control, above=LEVELS):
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

"""Command bench seq: the sequencer's self-checking logic bench and its reset test, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/kinvo_digital.sv", "rtl/kinvo_seq.sv"]
BENCH = ["tb/kinvo_seq_tb.sv", "tb/kinvo_analog_model.sv"]
RESET = ["tb/kinvo_seq_reset.sv"]
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")

# The kit's models give only their flops and latches a delay. A tenth of a
# nanosecond keeps a routed netlist free of races between clock buffers.
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#0.1")

BENCH_SUMMARY = ("logic bench:", re.compile(r"logic bench: (\d+) failures in (\d+) checks"), "FAIL ")
RESET_SUMMARY = ("reset test:", re.compile(r"reset test: (\d+) unknown outputs in (\d+) samples"), "UNKNOWN ")


class BenchError(Exception):
    pass


def run_tool(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found") from error
    log.write_text(result.stdout + result.stderr)
    return result


def cell_models(environ=os.environ):
    """The kit's Verilog models of sky130_fd_sc_hd, where they lie."""
    try:
        folder = Path(environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    except KeyError as error:
        raise BenchError("PDK_ROOT is not set") from error
    return [folder / name for name in CELL_MODELS]


def simulate(name, sources, folder, root=None, defines=()):
    """Compile the sources with Icarus in folder, run them, and return what vvp printed."""
    root = Path(root or Path.cwd())
    folder = Path(folder)
    paths = [root / source for source in sources]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"{name}: missing {', '.join(missing)}")

    # Icarus says "sorry" for a construct it skips and may still build the rest
    binary = folder / f"{name}.vvp"
    compiled = run_tool(["iverilog", "-g2012", "-Wall", *defines, "-o", str(binary), *map(str, paths)],
                        folder / f"{name}.compile.log", folder)
    if compiled.returncode != 0 or "sorry" in compiled.stdout + compiled.stderr:
        raise BenchError(f"{name}: iverilog failed, see {folder / f'{name}.compile.log'}")

    ran = run_tool(["vvp", "-n", str(binary)], folder / f"{name}.log", folder)
    if ran.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {ran.returncode}, see {folder / f'{name}.log'}")
    return ran.stdout


def summary_count(text, summary):
    """The count on the one summary line, which must equal the number of marked lines."""
    prefix, pattern, marker = summary
    lines = [line.strip() for line in text.splitlines()]
    found = [line for line in lines if line.startswith(prefix)]
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines start with '{prefix}', expected one summary")
    match = pattern.fullmatch(found[0])
    if not match:
        raise BenchError(f"unreadable summary: {found[0]}")

    count, total = int(match.group(1)), int(match.group(2))
    marked = sum(line.startswith(marker) for line in lines)
    if total == 0 or count > total:
        raise BenchError(f"summary counts {count} of {total}")
    if marked != count:
        raise BenchError(f"summary counts {count} but {marked} lines start with '{marker.strip()}'")
    return count


def marked_lines(text, marker):
    return [line for line in text.splitlines() if line.startswith(marker)]


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m kinvo.seq", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("seq error: SIGNOFF_DIR is not set; the bench runs under signoff", file=sys.stderr)
        return 2

    try:
        models = cell_models()
        bench = simulate("bench", BENCH + RTL + models, folder, defines=CELL_DEFINES)
        failures = summary_count(bench, BENCH_SUMMARY)
        reset = simulate("reset", RESET + RTL + models, folder, defines=CELL_DEFINES)
        unknowns = summary_count(reset, RESET_SUMMARY)
    except BenchError as error:
        print(f"seq error: {error}", file=sys.stderr)
        return 1

    for line in marked_lines(bench, BENCH_SUMMARY[2]) + marked_lines(reset, RESET_SUMMARY[2]):
        print(line)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

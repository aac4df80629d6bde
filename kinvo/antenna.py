"""Command bench antenna: Magic's antenna check of a drawn core, which signoff does not run.

usage: python3 -m kinvo.antenna [GDS CELL], the base core by default
"""

import os
import re
import subprocess
import sys
from pathlib import Path

GDS = "build/layout/kinvo_core.gds"
TOP = "kinvo_core"
DONE = "antenna check done"
VIOLATION = re.compile(r"Effective antenna ratio ([0-9.]+) > limit ([0-9.]+)")


class AntennaError(Exception):
    pass


def script(gds, top):
    return f"""gds readonly true
gds flatten true
gds read {gds}
load {top}
select top cell
extract do local
extract no all
extract all
antennacheck debug
antennacheck
puts "{DONE}"
quit -noprompt
"""


def violations(log):
    """Violations in Magic's log; a log that does not reach the end of the check fails."""
    if "antennacheck finished." not in log or DONE not in log:
        raise AntennaError("Magic did not finish the antenna check")
    if "Running antenna checks." not in log:
        raise AntennaError("Magic ran no antenna check")
    found = VIOLATION.findall(log)
    if log.count("Antenna violation detected") != len(found):
        raise AntennaError("a violation without its ratio")
    return [(float(ratio), float(limit)) for ratio, limit in found]


def main(argv):
    if len(argv) not in (1, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    gds, top = (argv[1], argv[2]) if len(argv) == 3 else (GDS, TOP)
    # a named cell must be the one that the configuration extracts
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if len(argv) == 3 and netlist and not re.search(rf"(?im)^\.subckt\s+{re.escape(top)}\s", Path(netlist).read_text()):
        print(f"antenna: {netlist} has no subcircuit {top}", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/antenna"))
    folder.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    if not gds.is_file():
        print(f"antenna: {gds} is missing; run make layout", file=sys.stderr)
        return 1
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    (folder / "antenna.tcl").write_text(script(gds, top))
    try:
        ran = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "antenna.tcl"],
                             cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        print("antenna: magic not found", file=sys.stderr)
        return 1
    log = ran.stdout + ran.stderr
    (folder / "antenna.log").write_text(log)
    try:
        found = violations(log)
    except AntennaError as error:
        print(f"antenna: {error}, see {folder / 'antenna.log'}", file=sys.stderr)
        return 1
    for ratio, limit in found:
        print(f"antenna ratio {ratio:g} against {limit:g}")
    print(f"violations = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
